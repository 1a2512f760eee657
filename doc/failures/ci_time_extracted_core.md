# Sign-off took 83 minutes on the extracted core

Once every bench ran on the extracted core, the clean-clone `.ci/run` took
5013 s, against the plan's 20 minutes on 8 cores (30 at most). The extracted
core has 1061 device instances, 991 of them MOS gate fingers, against 140 on
the schematic, so each Newton iteration costs several times as much. Three
benches carried nearly all of the time:

| Bench | Before, a run at tt | Cause | Fix | After, a run at tt |
|---|---|---|---|---|
| tlp | 22.7 min | about 45 Newton iterations a time point on the pulse's flat top | `abstol=1e-7` (failures/tlp_timestep.md) | 48 s |
| function | 10 min | a forced point every 2.5 ps over the last 30 ns | a point every 10 ps (failures/function_bench_time_step.md) | 1.8 min |
| replica | 58 s a sample, 150 samples, and 150 more for the fault | a 300 ns transient to read DC currents | an operating point with replica mode set from the start | 15 s with extraction |

The replica bench stepped into replica mode at 1 ns only to leave M1's gate
settled behind Rb (failures/replica_bias_settling.md). An operating point has
every node settled, and it read the same figures at tt: error_pct 1.0407
against 1.0408 %, ilna_ma 2.9742 mA in both
(`signoff sim signoff/umbgate.toml replica --corner tt --samples 0`).

With the three changes the clean-clone `.ci/run` of revision 8d71d7b took
355 s: 33 s of unit tests and 321 s for both configurations, of which the
models configuration's rows took 205 s and its fault 81 s.
