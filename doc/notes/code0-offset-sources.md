# Code-0 offset sources of HD2

At code 0 the THD row under mismatch is set by HD2, which is absent from the symmetric schematic (-127 dBc) and reaches -36.5 dBc in the worst extracted sample of the thd row (8 samples on 26a742c). We injected one 1-sigma mismatch at a time into the schematic at tt and measured the output offset and the harmonics, to find which devices make that HD2 and by what mechanism.

## Method

Every source is a single device in one half of one block instance (int1, int2, cmff1, cmff2), injected in a private copy of the netlist. Two kinds of injection were run at 1 sigma:

- (a) a DC current from drain to source across the device (source to drain for PMOS) of gm times sigma_VT, with gm read from the no-input operating point at tt
- (b) a DC voltage of sigma_VT in series with the gate, a true threshold offset whose current error moves with the signal

sigma_VT is A_VT / sqrt(W L) with W the total width. A_VT is read from the kit's mismatch file (`sg13g2_moslv_mismatch.lib`): 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. The kit's other mismatch terms (length and width spread, mobility) are not injected. A positive sign means the device conducts more. The offset is the mean of -(i(vmp) - i(vmn)) over the last 1 us of a 3 us transient with no input, and THD, HD2 and HD3 come from `benches/post/thd.py` on the thd bench.

At the operating point of the reference run the NMOS mirror family carries 13.9 uA a device (tap b 19.5 uA) at gm/I = 20.7 /V. The 1-sigma current errors are 0.65 uA for M1, cross and tap a (sigma_VT 2.25 mV), 0.77 uA for tap b (1.90 mV), 0.50 uA for the CMFF sense devices (2.91 mV), 0.13 uA for the floor array unit and about 0.06 uA for the CMFF output devices.

## Results

All figures are from the schematic at tt. They were made by `python3 benches/analysis/offset_sources.py --jobs 3` on f8a60ae, which first runs `signoff sim signoff/hibquad.toml thd --corner tt --samples 0 --schematic -j 1 --out build/offset-sources/base` and takes its deck header and cells. The run folder is `build/offset-sources/` (`results.csv`, `table.md`, `superposition.md`, `budget.md`, one folder per case under `runs/`). THD, HD2 and HD3 are in dBc.

| Source | Kind | Offset (uA) | THD | HD2 | HD3 |
|---|---|---|---|---|---|
| none | | -0.00 | -43.3 | -127.4 | -43.3 |
| int1.xm1p | a | -0.85 | -43.1 | -56.8 | -43.3 |
| int1.xm1p | b | -0.86 | -43.0 | -56.6 | -43.2 |
| int1.xm1n | a | +0.85 | -43.1 | -56.8 | -43.3 |
| int1.xm1n | b | +0.86 | -43.0 | -56.6 | -43.2 |
| int1.xmxp | a | -0.85 | -43.1 | -56.8 | -43.3 |
| int1.xmxp | b | -0.86 | -43.1 | -56.8 | -43.3 |
| int1.xmxn | a | +0.85 | -43.1 | -56.8 | -43.3 |
| int1.xmxn | b | +0.86 | -43.1 | -56.8 | -43.3 |
| int1.xtap | a | +1.22 | -42.6 | -53.4 | -43.0 |
| int1.xtap | b | +1.21 | -42.7 | -53.4 | -43.1 |
| int1.xtan | a | -1.22 | -42.6 | -53.4 | -43.0 |
| int1.xtan | b | -1.21 | -42.7 | -53.4 | -43.1 |
| int1.xtbp | a | -1.01 | -43.0 | -55.4 | -43.3 |
| int1.xtbp | b | -1.01 | -42.9 | -55.2 | -43.2 |
| int1.xtbn | a | +1.01 | -43.0 | -55.4 | -43.3 |
| int1.xtbn | b | +1.01 | -42.9 | -55.2 | -43.2 |
| int1.xsfp | a | +0.18 | -43.3 | -70.4 | -43.3 |
| int1.xsfp | b | +0.18 | -43.3 | -70.4 | -43.3 |
| int1.xsfn | a | -0.18 | -43.3 | -70.4 | -43.3 |
| int1.xsfn | b | -0.18 | -43.3 | -70.4 | -43.3 |
| int2.xm1p | a | -1.21 | -42.6 | -53.3 | -43.0 |
| int2.xm1p | b | -1.19 | -43.4 | -54.5 | -43.7 |
| int2.xm1n | a | +1.21 | -42.6 | -53.3 | -43.0 |
| int2.xm1n | b | +1.19 | -43.4 | -54.5 | -43.7 |
| int2.xmxp | a | -1.21 | -42.6 | -53.4 | -43.0 |
| int2.xmxp | b | -1.25 | -41.7 | -49.8 | -42.4 |
| int2.xmxn | a | +1.21 | -42.6 | -53.4 | -43.0 |
| int2.xmxn | b | +1.25 | -41.7 | -49.8 | -42.4 |
| int2.xtap | a | -0.85 | -43.1 | -56.9 | -43.3 |
| int2.xtap | b | -0.85 | -43.5 | -56.3 | -43.7 |
| int2.xtan | a | +0.85 | -43.1 | -56.9 | -43.3 |
| int2.xtan | b | +0.85 | -43.5 | -56.3 | -43.7 |
| int2.xtbp | a | +0.73 | -43.3 | -88.9 | -43.3 |
| int2.xtbp | b | +0.74 | -43.3 | -63.4 | -43.3 |
| int2.xtbn | a | -0.73 | -43.3 | -88.8 | -43.3 |
| int2.xtbn | b | -0.74 | -43.3 | -63.4 | -43.3 |
| int2.xsfp | a | +0.25 | -43.4 | -67.3 | -43.4 |
| int2.xsfp | b | +0.26 | -43.4 | -67.3 | -43.4 |
| int2.xsfn | a | -0.25 | -43.4 | -67.3 | -43.4 |
| int2.xsfn | b | -0.26 | -43.4 | -67.3 | -43.4 |
| cmff1.xpap | a | -0.11 | -43.3 | -74.3 | -43.4 |
| cmff1.xpap | b | -0.11 | -43.3 | -74.3 | -43.4 |
| cmff1.xpan | a | +0.11 | -43.3 | -74.4 | -43.4 |
| cmff1.xpan | b | +0.11 | -43.3 | -74.4 | -43.4 |
| cmff1.xpbp | a | +0.09 | -43.3 | -76.0 | -43.3 |
| cmff1.xpbp | b | +0.09 | -43.3 | -76.0 | -43.3 |
| cmff1.xpbn | a | -0.09 | -43.3 | -76.0 | -43.3 |
| cmff1.xpbn | b | -0.09 | -43.3 | -76.0 | -43.3 |
| cmff1.xsp | a | -0.00 | -43.7 | -111.1 | -43.7 |
| cmff1.xsp | b | -0.00 | -43.8 | -80.7 | -43.8 |
| cmff1.xsn | a | -0.00 | -43.7 | -111.9 | -43.7 |
| cmff1.xsn | b | +0.00 | -43.8 | -80.6 | -43.8 |
| cmff2.xpap | a | +0.08 | -43.3 | -77.6 | -43.3 |
| cmff2.xpap | b | +0.08 | -43.3 | -77.6 | -43.3 |
| cmff2.xpan | a | -0.08 | -43.3 | -77.5 | -43.3 |
| cmff2.xpan | b | -0.08 | -43.3 | -77.5 | -43.3 |
| cmff2.xpbp | a | -0.07 | -43.3 | -127.1 | -43.3 |
| cmff2.xpbp | b | -0.07 | -43.3 | -125.4 | -43.3 |
| cmff2.xpbn | a | +0.07 | -43.3 | -127.7 | -43.3 |
| cmff2.xpbn | b | +0.07 | -43.3 | -117.2 | -43.3 |
| cmff2.xsp | a | -0.00 | -43.4 | -113.5 | -43.4 |
| cmff2.xsp | b | -0.00 | -43.4 | -83.4 | -43.4 |
| cmff2.xsn | a | +0.00 | -43.4 | -112.5 | -43.4 |
| cmff2.xsn | b | +0.00 | -43.4 | -83.4 | -43.4 |

The DC level under the tone agrees with the no-input offset within 0.07 uA in every case.

### Superposition

The four sources with the largest HD2 of each kind were run together with the signs that line up their HD2 phasors.

| Kind | Sources | HD2, sum of singles | HD2, simulated | Offset, sum of singles (uA) | Offset, simulated (uA) |
|---|---|---|---|---|---|
| a | int2.xm1n +1, int2.xm1p -1, int1.xtan -1, int1.xtap +1 | -41.3 | -41.3 | +4.85 | +4.85 |
| b | int2.xmxn +1, int2.xmxp -1, int1.xtap +1, int1.xtan -1 | -39.6 | -40.0 | +4.92 | +4.83 |

The response is linear enough that the single runs can be added. THD of these two cases is -38.9 and -38.1 dBc.

### Sweep of the worst source

| Sigmas | (a) int2.xm1n: offset (uA), HD2, THD | (b) int2.xmxn: offset (uA), HD2, THD |
|---|---|---|
| 0.5 | +0.60, -59.5, -43.1 | +0.61, -56.3, -42.7 |
| 1 | +1.21, -53.3, -42.6 | +1.25, -49.8, -41.7 |
| 2 | +2.42, -46.9, -41.2 | +2.57, -42.9, -39.1 |
| 3 | +3.64, -42.9, -39.4 | +3.97, -38.4, -36.2 |

HD2 grows by 6.2 to 6.9 dB for each doubling up to 2 sigma, so it is proportional to the offset, with a little expansion at 3 sigma. A single int2 cross device at 3 sigma alone takes THD to -36.2 dBc.

### Random draws from the single sources

Adding the single-source phasors with independent Gaussian weights (`budget.md`, 20000 sets of 8 draws, seed 1):

| Kind | RMS HD2 (dBc) | Offset sigma (uA) | Median worst HD2 of 8 (dBc) | Correlation of abs HD2 and abs offset |
|---|---|---|---|---|
| a | -43.3 | 4.06 | -38.5 | 0.92 |
| b | -42.4 | 4.08 | -37.8 | 0.89 |

The shares of the HD2 power for (b) are int2 cross 36%, int1 tap a 16%, int2 M1 12%, int1 tap b 10%, int2 tap a 8%, int1 M1 7.5%, int1 cross 7.2% and int2 tap b 1.6%. The floor units and all CMFF devices together carry about 1%.

## Discussion

The HD2 is made by the NMOS mirror family of both integrators (M1, cross, tap a and tap b), and by nothing on the PMOS side. The floor units and the CMFF output devices add at most 0.26 uA of offset each and HD2 below -67 dBc. A current error at a CMFF sense device moves only the common mode and gives neither offset nor HD2, and its threshold offset gives HD2 below -80 dBc.

The mechanism is the operating point of integrator 2. Every offset that lands on node A1 or A2 is nulled at DC by the loop, which has to pull integrator 2's mirror halves apart to do it, and the output offset is 1.4 times that imbalance. A mirror whose halves run at different currents has different gm in its two halves near weak inversion, so the antiphase signal comes out with a second harmonic in proportion to the imbalance. This is seen in kind (a), where every source that passes through the loop gives the same HD2 for the same output offset (about -53.3 dBc at 1.21 uA, whether it sits in int2's M1, int2's cross device or int1's tap a), and its HD2 phasor lies on one axis with the offset's sign. The exceptions are the sources that only add at the output without touching the loop, which are int2 tap b and cmff2 out b. Int2 tap b gives 0.73 uA of offset with HD2 at -89 dBc, and cmff2 out b gives 0.07 uA with HD2 at -127 dBc. Those pure DC shifts, and the gain terms below, are why the output DC of the mismatch samples follows HD2 only loosely.

A threshold offset (b) bends the response differently from a DC current (a) in integrator 2 only. In integrator 1 the two kinds agree within 0.2 dB. In weak inversion a threshold offset scales the device's whole current, signal included, so it also unbalances the gain of the two halves, and each half's large single-ended second harmonic leaks into the differential output. That term is about 70 degrees away from the operating-point term. It adds 3.6 dB at the int2 cross device (-49.8 against -53.4 dBc), takes 1.2 dB off at int2's M1, and is the only term at int2 tap b (-63.4 against -89 dBc). Threshold offsets are what mismatch draws, so (b) is the kind to budget with.

From the single sources, a draw has an RMS HD2 of -42.4 dBc and the median worst of 8 samples is -37.8 dBc, which with HD3 at -43.3 dBc puts the worst THD of 8 samples at about -36.7 dBc. The schematic and extracted sample sets of thd0_mismatch (-40.0 and -35.1 dBc) lie on either side of it. The same sum gives an offset sigma of 4.1 uA at code 0, well above the 2.4 uA budget, before any of the kit's length, width and mobility terms. The DC under the tone of the 8 extracted samples of the thd row on 26a742c has an RMS of 4.9 uA, which agrees.

## Fix

HD2 is linear in each device's relative current error, gm/I times A_VT / sqrt(W L), and in the curvature of the mirror family at code 0, so gate area and inversion level both act on it. More gate area at the same W/L keeps the operating point and gives 3 dB for each doubling of area (the sweep), at the cost of gate capacitance on node A and, through the kit's lower threshold at longer L, of headroom at ff_hot. Wider fingers at the same L, as in attempt 3 of `thd-under-mismatch.md`, raise gm/I and take back part of the gain. Scaling iref and ib0 together by 1.5 and 2 (cases `bias1.5-*` and `bias2-*`, a what-if in which every code moves) lowered the worst source's HD2 by 2.3 and 3.5 dB and the reference's HD3 by 2.1 and 3.5 dB.

We took the inversion level, with I_B(15) held: the code law became I_B = (2 + code) x 192/17 uA, which doubles the code-0 current and leaves code 15, its cutoff, power and dynamic range where they were. Its figures on the extracted core are in `thd-under-mismatch.md` (attempt 4). This page's table is of the earlier law, I_B = (1 + code) x 12 uA, on f8a60ae.

## Not run

- Only the 32 listed devices, one half at a time. The cascodes, hq_bias, hq_dynbias and the kit's length, width and mobility terms were not injected.
- Only the schematic at tt. Nothing here was run on the extracted core or at other corners.
- The mismatch sample runs (`--samples`) and the offset bench were not rerun. The random-draw figures are linear sums of the single runs, not simulated samples.
