* TIME GRID
* Breakpoints at most 0.1 ns apart (four in each 0.25 ns period) for 60 ns from start, so a 5 ns edge and the extreme after it
* are resolved while the rest of the run takes long steps. A 5 ns maximum step alone steps
* over the bottom of the droop.
.subckt edge_grid node start=0
VGRID node 0 pulse(0 1 {start} 0.1n 0.1n 0.025n 0.25n 240)
RGRID node 0 1k
.ends edge_grid
