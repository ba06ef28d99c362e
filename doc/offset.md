# Sense offset contributors

The sense offset of a read has two parts, and the offset bench (`phomap/offset.py`) measures them separately on the schematic leaf blocks. The latch part is the input difference V(INP) - V(INN) at which Q of `sense_amp` flips, found by bisection with the amplifier's real loads. The cell part is the error of a data cell `gc3t` reading a fresh 1 against the replica `gc3t_ref`. It is the change in V(REFBL) - V(RBL) at the nominal strobe time, when the nominal REFBL has fallen 100 mV, so it is referred to the sense input already and adds to the latch part. At tt the bench's 30 mismatch samples give a latch sigma of 4.78 mV, a cell sigma of 8.54 mV and a total sigma of 10.76 mV.

The kit models transistor mismatch as a threshold shift only (`delvto`, scaled with the device area). The offset is therefore close to a weighted sum of the threshold shifts, and each device's share of its sigma is the device's gain from threshold to offset times its threshold sigma. `phomap/offset_contributors.py` measures both at tt, 1.8 V and 27 C on the nominal models.

## Method

The gain of a device is found with a voltage source in series with its gate. For every kit transistor of `spice/sense_amp.spice`, and for every transistor of the `gc3t`, `gc3t_ref` and both `precharge` instances of the cell deck, a copy of the block is written into the run folder with a +1 mV source at that one gate, and a second copy with -1 mV. The decks are the bench's own (`offset.latch_deck` and the circuit of `offset.cell_deck`), with the patched instance switched to the copy. The gain is the change of the figure from the unpatched run per volt of source, for each sign. A gate source of +1 mV acts as a threshold shift of -1 mV.

- The latch trip point is bisected in 16 steps over +-40 mV, a resolution of 1.2 uV. Both inputs are skewed by 3.1 uV, because a symmetric latch fed exactly 0 V at the first step can stay balanced to the end of the run.
- The cell figure is V(REFBL) - V(RBL) at the strobe time of the unpatched circuit, found as the bench finds its nominal strobe.

The threshold sigma of every distinct size (model, W, L) comes from 100 mismatch runs of the device alone, one ngspice run per seed (`.param MC_MM_SWITCH=1` and `.option seed=1` to `100`). Each run sweeps the gate and finds the gate voltage at a drain current of 100 nA times W/L with 0.1 V across the channel. The script prints a few seeds' gate voltages and stops if two seeds give the same draw. The share of a device is the mean magnitude of its two gains times its sigma, and the shares of each part are summed in quadrature.

## Running

```
make offset-contributors
```

The target runs `python3 -m phomap.offset_contributors --out build/offset_contributors`. The script prints each device's row as its two runs finish, and writes the table and the sums to `contributors.txt` and `contributors.csv` in the output folder. Every run has its own folder under `runs/` with its deck, log, netlist and a `.spiceinit` that selects `ngbehavior=hs`. At most six single-threaded ngspice processes run at once. Devices and sizes are read from the netlists at run time, and `--spice FOLDER` reads the leaf blocks from another folder, so you can evaluate candidate sizes without touching `spice/`. A run that fails, a measure that leaves its placeholder or a latch that does not resolve stops the script with an error.

The run below took 244 s of wall time and 985 s of ngspice CPU time on a shared eight-core machine.

## Contributors at tt

From `make offset-contributors` at commit 980805a, with uncommitted changes in the working tree, on the schematic leaf blocks. Gains are in volts of offset per volt of gate source, so a positive latch gain raises the trip point of V(INP) - V(INN) and a positive cell gain favours reading a 1.

| Device | Block | Model | W/L (um) | Gain, +1 mV | Gain, -1 mV | Sigma Vt (mV) | Share (mV) |
|---|---|---|---|---|---|---|---|
| xinp | sense_amp | nfet_01v8 | 8/0.5 | -1.0522 | -1.0522 | 1.865 | 1.963 |
| xinn | sense_amp | nfet_01v8 | 8/0.5 | +1.0522 | +1.0522 | 1.865 | 1.963 |
| xlatnp | sense_amp | nfet_01v8 | 3/0.33 | -0.3821 | -0.3821 | 4.403 | 1.682 |
| xlatnn | sense_amp | nfet_01v8 | 3/0.33 | +0.3821 | +0.3821 | 4.403 | 1.682 |
| xboostp | sense_amp | nfet_01v8 | 0.84/0.15 | -0.0635 | -0.0635 | 25.464 | 1.616 |
| xboostn | sense_amp | nfet_01v8 | 0.84/0.15 | +0.0635 | +0.0635 | 25.464 | 1.616 |
| xisop | sense_amp | pfet_01v8 | 0.42/0.15 | +0.0208 | +0.0208 | 22.324 | 0.463 |
| xison | sense_amp | pfet_01v8 | 0.42/0.15 | -0.0208 | -0.0208 | 22.324 | 0.463 |
| xlatpp | sense_amp | pfet_01v8 | 1/0.25 | -0.0232 | -0.0232 | 12.841 | 0.298 |
| xlatpn | sense_amp | pfet_01v8 | 1/0.25 | +0.0232 | +0.0232 | 12.841 | 0.298 |
| xbufpp | sense_amp | pfet_01v8 | 0.84/0.15 | -0.0122 | -0.0122 | 16.091 | 0.196 |
| xbufnp | sense_amp | pfet_01v8 | 0.84/0.15 | +0.0122 | +0.0122 | 16.091 | 0.196 |
| xresp | sense_amp | pfet_01v8 | 0.42/0.15 | -0.0049 | -0.0049 | 22.324 | 0.109 |
| xresn | sense_amp | pfet_01v8 | 0.42/0.15 | +0.0049 | +0.0049 | 22.324 | 0.109 |
| xresdp | sense_amp | pfet_01v8 | 0.42/0.15 | -0.0012 | -0.0012 | 22.324 | 0.027 |
| xresdn | sense_amp | pfet_01v8 | 0.42/0.15 | +0.0012 | +0.0012 | 22.324 | 0.027 |
| xcell.xwrite | gc3t | nfet_01v8 | 0.6/0.8 | +0.4938 | +0.4940 | 8.698 | 4.296 |
| xcell.xread | gc3t | nfet_01v8 | 0.42/0.15 | +0.0725 | +0.0728 | 57.027 | 4.143 |
| xcell.xstore | gc3t | nfet_01v8_lvt | 0.6/1.85 | +0.5687 | +0.5690 | 4.566 | 2.597 |
| xreplica.xwrite | gc3t_ref | nfet_01v8 | 0.6/0.8 | -0.2140 | -0.2139 | 8.698 | 1.861 |
| xreplica.xstore | gc3t_ref | nfet_01v8_lvt | 0.6/4.8 | -0.2468 | -0.2467 | 3.487 | 0.860 |
| xreplica.xread | gc3t_ref | nfet_01v8 | 0.42/0.15 | -0.0148 | -0.0149 | 57.027 | 0.847 |
| xprerbl.xpull | precharge | pfet_01v8 | 1/0.15 | +0.0032 | +0.0031 | 13.380 | 0.042 |
| xprerefbl.xpull | precharge | pfet_01v8 | 1/0.15 | -0.0031 | -0.0032 | 13.380 | 0.042 |

The tail (xtail), the output-buffer nfets (xbufpn, xbufnn), the second buffer stage (xinv*), the output drivers (xq*) and the keepers (xkeep*) moved the trip point by less than the bisection resolution (1.2 uV for a 1 mV source) and are left out of the table. The full table is in `contributors.txt`.

## Comparison with the offset bench

| Part | Shares in quadrature (mV) | Offset bench, 30 samples (mV) |
|---|---|---|
| Latch | 4.39 | 4.78 |
| Cell with replica | 6.88 | 8.54 |
| Both | 8.16 | 10.76 |

The bench's total is the sigma of its per-sample sums, and its latch and cell sigmas in quadrature give 9.79 mV.

The latch agrees with the bench. A sigma from 30 samples is uncertain by about 13%, and 4.39 mV lies within that of 4.78 mV. A separate check was run by hand on the bench's own decks for seeds 1 to 100, and not by the target. It printed each device's drawn `delvto` beside the bench's figures, and seeds 1 to 30 reproduced the bench's 4.78 mV and 8.54 mV exactly. Over the 100 seeds the sum of gain times threshold shift followed the latch offset sample by sample with a residual sigma of 0.07 mV (correlation 0.9999), and the latch sigma was 4.15 mV. The latch offset is therefore linear in the thresholds of the devices above, and no contributor is missing.

Note that the bench's latch and cell decks draw from the same random sequence for a given seed, so some devices of one deck repeat the normalized draw of a device in the other. In the 100-seed check xresdn of the latch drew exactly as xcell.xread, and xinvnn, xinvnp and xbufpn drew as xreplica.xwrite, xreplica.xstore and xprerbl.xpull. These latch devices have gains of 0.0012 or less at present, and over the 100 seeds the latch and cell parts correlated by only 0.02. A change of sizes or of device order can pair devices that matter, and the bench's total would then no longer add two independent parts.

The cell falls short of the bench by 5.1 mV in quadrature. Its shares are linear estimates, and the data cell's read switch is not linear over its own spread. The read switch (xcell.xread, 0.42/0.15 um) has a threshold sigma of 57 mV, and sources of +57 mV and -57 mV at its gate gave gains of 0.065 and 0.082. In the 100-seed check the linear sum left a residual sigma of 1.85 mV, correlated with the square of the read switch's shift (-0.76), and that run's cell sigma was 8.03 mV against a linear prediction of 7.35 mV from the same draws. The rest of the gap is sampling. The standard-cell drivers of the cell deck, the live sense amplifier held in reset and the dummy sense inputs were probed in the same way and moved the cell figure by at most 0.017 per volt.

## The latch's share beyond the input pair

The input pair carries 2.78 mV of the latch's 4.39 mV in quadrature, and the other devices carry 3.38 mV. That is the part that an earlier estimate put at 3.6 mV without a device to go with it. It is held by three pairs of devices:

- the latch nfets xlatnp and xlatnn, 1.68 mV each,
- the gate-boost nfets xboostp and xboostn, 1.62 mV each,
- the isolation pfets xisop and xison, 0.46 mV each.

The latch pfets, the output-buffer pfets and the reset pfets xresp and xresn add 0.30, 0.20 and 0.11 mV each. The reset pfets on the input drains (xresdp, xresdn) add 0.03 mV each.

The gate-boost share is easy to miss, because its gain is only 0.064. The boost nfet has SAE on its gate and the sampled gate on its source and drain. As the tail falls, the input device pulls its floating gate down by about 1 V (in a nominal run with a 4/0.5 um pair, from 1.76 V to 0.81 V), so the boost nfet ends the strobe in strong inversion. Its channel charge, and with it the charge that it couples onto the sampled gate, then moves with its threshold, and at 0.84/0.15 um that threshold has a sigma of 25 mV. To first order the share is the boost device's threshold sigma times its channel capacitance over the sampled gate's capacitance. That grows with the square root of the boost device's area, so a larger boost device does not reduce it, and halving the input pair raised it from 1.62 mV to 2.13 mV (run A below).

## Candidate sizes

The script was run with `--spice` on copies of `spice/`, with the input device changed in both `sense_amp` and `sa_load`. Runs A to C used 24 bisection steps and runs D to F used 16. Each run takes its own sigma samples, and a size's place in the sample deck decides its draws, so the same size's sigma differs by a few percent between runs (4/0.5 um nfet, 2.76 mV in run A and 2.89 mV in run B).

| Run | Input pair | Latch nfets | Gate boost | Latch sum (mV) | Pair, each (mV) | Latch nfets, each (mV) | Boost, each (mV) |
|---|---|---|---|---|---|---|---|
| as drawn | 8/0.5 | 3/0.33 | nfet 0.84/0.15 | 4.39 | 1.96 | 1.68 | 1.62 |
| A | 4/0.5 | 3/0.33 | nfet 0.84/0.15 | 6.16 | 2.94 | 2.22 | 2.13 |
| B | 4/0.5 | 3/0.33 | 0.75 fF capacitor | 5.28 | 2.75 | 2.34 | none |
| C | 4/0.5 | 6/0.33 | 0.75 fF capacitor | 4.80 | 2.75 | 1.62 | none |
| D | 4/0.5 | 6/0.33 | nfet 0.84/0.15 | 5.97 | 2.96 | 1.54 | 2.30 |
| E | 6/0.5 | 3/0.33 | nfet 0.84/0.15 | 5.12 | 2.32 | 1.85 | 1.93 |
| F | 6/0.5 | 6/0.33 | nfet 0.84/0.15 | 4.91 | 2.33 | 1.29 | 2.02 |

With the 4/0.5 um pair, a 0.75 fF capacitor gave the same sampled-gate minimum as the boost nfet in a nominal run. In run C a 1% change of one boost capacitor moved the trip point by 3.3 mV, so a share of 1 mV needs the two capacitors to match within 0.3% (sigma). The kit's mismatch model has no capacitor term, and the offset bench would not show that share. Latch nfets of 3/0.66 um, and a latch with no boost at all, left the latch unresolved within the 5 ns of the bisection deck.

A separate 100-seed run of the input nfet alone gave a threshold sigma of 4.40 mV at 2/0.5 um, 2.89 mV at 4/0.5 um, 2.19 mV at 6/0.5 um and 1.90 mV at 8/0.5 um. With a gain near 1, a 2/0.5 um pair alone gives 6.2 mV, above the latch's 5 mV.

Run F is the only run with the gate-boost nfet that stays within the latch's 5 mV, and with little margin, because a sigma from 100 seeds is uncertain by about 7%. A 4/0.5 um pair meets 5 mV only with a boost whose coupled charge does not follow a threshold (run C), and then the matching of that boost element sets a share that the offset bench cannot see.

## 200-sample run

The offset row judges 30 samples, whose sigma is uncertain by about 13%, and the 95% upper bound of a sigma from 30 samples lies about 1.28 times above the estimate. The offset bench was therefore run once with 200 samples at tt on the sizes as drawn (input pair 8/0.5 um), outside CI:

```
signoff sim signoff/phomap.toml offset --corner tt --samples 200
```

The run was made on commit 4d4898c, whose leaf blocks and offset bench are those of this commit. It took 69 minutes of CPU (27 minutes of wall time on a machine shared with other runs).

| Part | Sigma, 200 samples | 95% confidence interval | 30 samples (CI) |
|---|---|---|---|
| Latch | 4.37 mV | 3.98 to 4.85 mV | 4.78 mV |
| Cell with replica | 7.79 mV | 7.09 to 8.64 mV | 8.54 mV |
| Total | 9.22 mV | 8.39 to 10.22 mV | 10.76 mV |

The interval is that of a normal sigma, from the chi-square quantiles of 199 degrees of freedom (161.8 and 240.0, by the Wilson-Hilferty approximation). The total's upper bound, 10.22 mV, lies below the 12 mV of the offset row, and the latch's upper bound lies below its 5 mV share. The cell with its replica sits at its 8 mV share, within the interval.
