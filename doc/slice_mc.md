# Slice Monte Carlo spread

This page is written by `scripts/slice_mc.py` from the run it describes. Run `make mc N=300` to repeat that run, or `scripts/slice_mc.py --reuse --samples N` to rewrite the page from its logs under `build/mc`.

You find here the spread of one slice over 300 mismatch samples at tt, 1.8 V and 27 C, simulated on the schematic by `signoff sim` with the offset and op benches of `signoff/slice.toml` and the gain bench `benches/slice_gain_mc.sp`. The run was made on commit dda9bf4 with uncommitted changes.

The gain bench servos each sample's DC input through a 1 Gohm and 1 F filter, so its output sits at balance at DC while the 1 Hz gain stays open loop. `gain_mc.gain_db` is therefore the gain at a balanced output. A sample whose differential output sits more than 1 mV from zero has its servo at the clamp, and the script refuses the run. In this run the largest |`gain_mc.vod_mv`| is 0.0777 mV, at sample 92. The offset bench servos its output to zero.

This report is not a sign-off. The signed-off offset row, `offset_3sigma_mv`, is 3 sigma about the mean of 40 samples in `signoff run signoff/slice.toml`.

## Spread

| figure | meaning | unit | samples | mean | sigma | 3 sigma about the mean | least | sample | greatest | sample |
|---|---|---|---|---|---|---|---|---|---|---|
| `offset.vos_mv` | input-referred offset | mV | 300 | 0.2889 | 2.306 | -6.629 to 7.207 | -7.77 | 92 | 6.883 | 37 |
| `gain_mc.gain_db` | gain at 1 Hz at a balanced output | dB | 300 | 78.4 | 1.099 | 75.1 to 81.69 | 75.65 | 111 | 83.09 | 242 |
| `op.idd_ua` | vdda current | uA | 300 | 20.11 | 0.6567 | 18.14 to 22.08 | 17.85 | 37 | 21.46 | 20 |

## Regenerative samples

The gain bench prints a gain of the wrong sign negated, as the ac bench does, because stage 1 then regenerates. Such a sample stays in the table above with its negative gain.

None of the 300 samples regenerates.
