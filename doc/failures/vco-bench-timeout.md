# Oscillator bench time-out under load

In a CI run (`.ci/run`, schematic) the vco bench failed at ff because its first point (band 0 at 0.8 V) had not finished after the five minutes that the bench allowed a single simulation. The same point took two minutes on a lightly loaded machine, but in CI eight benches share eight cores, and the ff deck runs several times slower than tt. The limit of a single run is now 30 minutes, and the bench as a whole has 90 minutes in signoff/ketzo.toml. The pump and flag benches got the same treatment (20 minutes a run).
