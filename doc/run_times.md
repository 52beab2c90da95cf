# Run times

We time the whole CI on a clean clone with the shared folder beside it, as CI runs it, on this machine's 8 cores.

| Run | Time |
|---|---|
| `.ci/run` on a clean clone, 8 cores, with the four drawn cells | 1146 s (19 min 6 s) |
| of which `signoff run signoff/ldo.toml -j 8`, spec check | 937 s |
| `signoff run signoff/ldo_charge_sensor.toml`, spec check | 45 s |
| `signoff run signoff/ldo_discharge_sensor.toml`, spec check | 44 s |
| `signoff run signoff/ldo_error_amp.toml`, spec check | 9 s |
| `signoff run signoff/ldo_pass_comp.toml`, spec check | 66 s |
| `signoff run signoff/ldo.toml -j 8` in the work tree, same sources | 781 s |
| `make crossings`, outside CI | about 5 min |

The aim of 30 minutes on 8 cores holds. The main configuration grew from 677 to 937 s with the rest bench (90 runs), the phase margin over 90 samples, the step bench over 20 samples and the drawn cells' extraction. On a 2-core machine the whole CI would take about 60 minutes, still within the 120 minutes that CI allows.

The longest single runs are the trim bench (three ngspice runs of one corner and sample, about 110 s) and load_step (about 90 s); each configuration's log in build/signoff/NAME/ holds the rest.
