"""The pfdcp bench's fb source and its wider retries."""

import pytest

from ketzo.benches import pfdcp


def rising_edges(points):
    """Times where the PWL fb source starts to rise."""
    values = [float(field) for field in points.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    return [time for (time, level), (_, after) in zip(pairs, pairs[1:]) if level == 0 and after > 0]


def test_offsets_are_early_then_late():
    assert pfdcp.offsets_for(2e-9) == (0.0, 0.0, 0.0, -2e-9, 2e-9)


def test_fb_edges_move_by_their_offsets():
    edges = rising_edges(pfdcp.fb_points(1.8, pfdcp.offsets_for(300e-12)))
    nominal = [pfdcp.FIRST_EDGE + cycle * pfdcp.PERIOD for cycle in range(5)]
    moved = [edge - base for edge, base in zip(edges, nominal)]
    assert moved == pytest.approx([0, 0, 0, -300e-12, 300e-12], abs=1e-15)


def test_retries_widen_and_stay_inside_half_a_period():
    steps = pfdcp.STEP_OFFSETS
    assert list(steps) == sorted(steps) and len(set(steps)) == len(steps)
    assert steps[0] == pytest.approx(300e-12)
    assert steps[-1] < pfdcp.PERIOD / 2 - pfdcp.EDGE


def test_step_is_fifty_a_cycle_with_a_fine_charge_tolerance():
    assert pfdcp.PERIOD / pfdcp.STEP == pytest.approx(50)
    options = [line for line in (pfdcp.ROOT / "benches" / "pfdcp.sp").read_text().splitlines()
               if line.lower().startswith(".option")]
    tolerances = [float(field.split("=")[1]) for line in options for field in line.split()
                  if field.lower().startswith("chgtol=")]
    assert tolerances and max(tolerances) <= 1e-16


def test_count_bound_covers_the_edge_steps():
    # Five cycles took up to 1245 accepted points at tt, ss and ff, and the default bound is 1460.
    points = pfdcp.points_for(pfdcp.offsets_for(300e-12))
    assert points >= 2 * 1245
    assert pfdcp.points_for(pfdcp.offsets_for(300e-12) + (0.0,)) > points
