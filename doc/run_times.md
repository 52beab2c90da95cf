# Run times

We time the whole CI on a clean clone with the shared folder beside it, as CI runs it, on this machine's 8 cores, with nothing else running.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone of commit e7d4f77, 8 cores | 1537 s (25 min 37 s) |
| of which set-up, the trim logic, the unit tests and the layout | about 90 s |
| `.ci/run` on a clean clone of commit 5513157 (documents and pending reasons changed since e7d4f77), 8 cores | 1663 s (27 min 43 s), spec check 1274 s, faults 132 s |
| of which `signoff run signoff/ldo.toml -j 8`, spec check | 1164 s |
| of which the same run's faults check (three planted faults) | 127 s |
| `.ci/run` on a clean clone of commit 45e0816 (load-step decks on a breakpoint grid, wake_step added), 8 cores | 2349 s (39 min 9 s), spec check 1945 s, faults 135 s |
| `.ci/run` on a clean clone of commit 74919f8 (documents and pending notes changed since 45e0816, the same results table), 8 cores | 2130 s (35 min 30 s), spec check 1709 s, faults 135 s |
| `signoff run signoff/ldo_charge_sensor.toml` | 46 s |
| `signoff run signoff/ldo_discharge_sensor.toml` | 52 s |
| `signoff run signoff/ldo_error_amp.toml` | 27 s |
| `signoff run signoff/ldo_pass_comp.toml` | 74 s |
| `make plots`, outside CI, `JOBS=6` | about 10 min (commit 3d2bb8c) |
| `make model-load-range model-trim-codes`, outside CI, two corners at a time | about 10 min (commit 3d2bb8c) |
| `make crossings`, outside CI | about 5 min (commit 3d2bb8c) |

The main configuration's spec check spends most of its time in the trim bench. Its 40 runs (four corners, two reference offsets, five samples) took 4505 core-seconds in that run and were done after 589 s, against 8147 core-seconds and 1200 s with 16 clocks a bit and 6 us holds (clean-clone run of commit 4b0ff85, beside other work). The other benches took, in core-seconds: step 1225, model 871 (its run at tt about 410 s), loop_ac 752, rest 575, load_step 321, comp_offset 306, wake 148, trim_rtl 135, powerdown 95, trim_flow 77, dc 67 and quiescent 33. signoff starts the rows in the order of the specification, so the model bench's long run at tt starts after the trim bench's runs whatever the order of the benches in signoff/ldo.toml, and the step bench's mismatch samples come last.

Three changes brought the whole CI from 4042 s (the landing run of commit bf96281) to 1537 s. The bias fault is aimed at wake_time, which it misses at ss_cold in one short run (2.72 us with the fault against 2 us), instead of model_agreement, whose model bench takes about five minutes at tt, so the faults check fell from 709 s to 127 s. trim_sar holds each bit for 10 clocks instead of 16, so the trim deck simulates 14.6 us instead of 22.1 us. The trim bench holds each judged load for 4 us instead of 6 us, which reads within 0.016% of the operating point.

Not kept: `set xtrtol=7` in the trim bench's start-up file. ngspice lowers trtol to 1 in a deck with XSPICE devices, and keeping 7 halved the trim deck's time points (1467 against 2676 over the first 6 us), but two trims at tt moved by one and three codes (one to -1.56%), so the latch is not resolved with the looser truncation.

A 2-core machine would take about 80 minutes for the whole CI.

Each configuration's log in build/signoff/NAME/ holds the time of every run.

The breakpoint grid after each of load_step's sixteen edges took load_step from 321 to 3034 core-seconds in the clean-clone run of commit 45e0816, each corner's run up to 650 s, and wake_step adds 355 core-seconds; the spec check rose from 1164 s to 1945 s. The per-configuration times in the table above are those of the run of commit e7d4f77.
