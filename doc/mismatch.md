# Offsets and dead zones

Each sensor must stay off at rest in every mismatch sample, so its dead zone must hold 4.5 sigma of the sensor's own input offset plus the amplifier's, because fb rests at vref plus the amplifier's offset. The dead zone is an I·R drop: 0.5 uA from a copy of IBIAS through 34 kohm of res_high_po in series with the reference side of each pair, about 16 mV (discharge) and 17.5 mV (charge) at fb. The discharge sensor sinks its 0.5 uA from vref through its resistor and the charge sensor sources the same into vref through its own, so vref carries no net DC current.

## Offset sigma

The kit's Pelgrom constants for the threshold are 12 mV·um for pfet_g5v0d10v5, 8.2 mV·um for nfet_g5v0d10v5 and 6 mV·um for nfet_05v0_nvt (sw_mm_vth0 of the kit's global model parameters), each for one device, so a pair's ΔV_T is √2 times that over √(WL). A mirror's share is referred to the input by its gm over the pair's gm.

| Term | Amplifier | Discharge sensor | Charge sensor |
|---|---|---|---|
| Input pair | native, 64 um2 a side: 1.06 mV | PMOS, 48 um2 a side: 2.45 mV | PMOS, 48 um2 a side: 2.45 mV |
| Mirror, as ΔV_T | PMOS 32 um2: 3.0 mV | NMOS 12 um2: 3.35 mV | NMOS 8 um2: 4.1 mV |
| Mirror gm over pair gm | 0.21 | 0.49 | 0.30 |
| Mirror, at the input | 0.64 mV | 1.64 mV | 1.23 mV |
| I_dz copy (3.7 to 5% of the drop) and R_dz | | 0.6 mV | 0.95 mV |
| Block, sigma | 1.24 mV | 3.0 mV | 2.9 mV |
| With the amplifier | | 3.25 mV | 3.15 mV |
| 4.5 sigma | | 14.6 mV | 14.2 mV |

Both sensors meet the plan's 3.8 mV of combined sigma.

## Trip points

The trip point is where MP_SRC (discharge) or MN_SK (charge) reaches 10 uA. It differs from the I·R drop by the level node's rest, which the rest clamp sets. The discharge_trip and charge_trip block decks print it (`signoff sim benches/blocks/blocks.toml discharge_trip --corner CORNER --at temp=T`, schematic).

| Corner | Discharge trip | Charge trip | 4.5 sigma |
|---|---|---|---|
| tt, -40 C | 14.2 mV | 20.2 mV | 14.6 / 14.2 mV |
| tt, 27 C | 15.2 mV | 19.4 mV | |
| tt, 85 C | 15.8 mV | 18.9 mV | |
| ff_hot | 11.5 mV | 15.7 mV | |
| ss_cold | 18.1 mV | 22.7 mV | |

The charge sensor holds 4.5 sigma at every corner. The discharge sensor holds 4.4 sigma at tt and -40 C and 3.5 sigma at ff_hot, where its I·R drop is 14.2 mV (res low) and MP_SRC already carries about 1 uA at rest. The rest bench over 30 samples at ff_hot shows what that costs: two samples in which MP_SRC carries 10 to 30 uA at rest and VOUT ripples by up to 4 mV. These rows are in signoff/pending with their figures. The fix is a larger drop at ff_hot (a resistor whose drop does not fall with the res-low corner, or I_dz raised to 0.6 uA), which moves the trim and the undershoot and was not run.
