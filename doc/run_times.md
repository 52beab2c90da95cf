# Run times

We time the whole CI on a clean clone with the shared folder beside it, as CI runs it, on this machine's 8 cores.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone of commit b9f72e8, 8 cores, with the four drawn cells | 1600 s (26 min 40 s) |
| of which `signoff run signoff/ldo.toml -j 8`, spec check | 1095 s |
| of which the same run's faults check (three planted faults) | 310 s |
| `signoff run signoff/ldo_charge_sensor.toml`, spec check | 32 s |
| `signoff run signoff/ldo_discharge_sensor.toml`, spec check | 33 s |
| `signoff run signoff/ldo_error_amp.toml`, spec check | 8 s |
| `signoff run signoff/ldo_pass_comp.toml`, spec check | 45 s |
| `signoff run signoff/ldo.toml -j 8` in the work tree on commit 3d2bb8c, with other runs beside it | 1635 s |
| `make plots`, outside CI, `JOBS=6` | about 10 min |
| `make model-load-range model-trim-codes`, outside CI, two corners at a time | about 10 min |
| `make crossings`, outside CI | about 5 min |

The aim of 30 minutes on 8 cores holds, with little to spare. The main configuration's spec check grew from 937 to 1095 s with the model bench and the longer trim. trim_sar now holds each bit for 16 clocks, so the trim deck simulates 22 us instead of 7 us and takes 135 to 171 s a run against 37 s before. The model bench takes about 4.5 minutes at tt (its two sensor decks and three transistor runs) and 2 to 4 minutes at the other corners, trim_rtl about 2.5 minutes and trim_flow about 75 s. The faults check runs the model bench once more at tt for the planted bias fault. On a 2-core machine the whole CI would take about 90 minutes, within the 120 minutes that CI allows.

Each configuration's log in build/signoff/NAME/ holds the time of every run.

A clean-clone `.ci/run` of commit 2bb7e6c (the gate driver, R_z and the 1.05 Mohm divider) was started on 8 cores with other work beside it. After 34 minutes its main configuration was still in the trim bench, so it did not finish within the session and its time is not recorded here; the trim bench's runs on this circuit are the first place to look for CI time.
