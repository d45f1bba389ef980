# Bandwidth modes over the corners

The channel with britia_fb sized and trimmed (PMOS-heavy gates of 40/160 um
on the 4 pF branch, each mode's edge at 0.970 of nominal at typ) was run on
2026-12-20 with the extracted OTA core and the other leaves as schematics.
The per-bench tables are in runs/modes/, each with the command that made it.

## 1. Runs

The runs below made the figures of this record, each with three ngspice
processes of one thread. The times are those that the tables record (the
sweep's start, the corner tables' end), and the mismatch run's start.

| time (UTC) | command | what it covers |
|---|---|---|
| 18:42 | `tclsh scripts/fbsweep.tcl -ratio 1,4 20 40 60 80` | the switch width sweep, runs/fbsweep.md |
| 19:07 | `tclsh scripts/corners.tcl -jobs 3 -out runs/modes zt loop cmloop hd3 noise ota_ol modes` | every mode row and the locked rows of those benches at the four corners, in the modes their rows name |
| 19:12 | `tclsh scripts/corners.tcl -jobs 3 -out runs/modes modes` | the modes bench again, after its settling figures were listed as printed in us |
| 19:15 | `tclsh scripts/corners.tcl -jobs 3 -corners typ -out runs/modes channel railstart s1loop ff2loop headroom` | the whole channel and the other loops in the 10 MHz mode at typ |
| 19:19 | `signoff sim signoff/britia.toml modes --corner typ --samples 8 -j 3` | the modes bench on eight fixed-seed mismatch samples at typ (build/ only) |

## 2. The mode rows

Each row below holds at every corner, except the stretch row in the
40 MHz mode. The worst value is given with its corner and mode.

| row | limit | worst | at |
|---|---|---|---|
| bandwidth | 0.75 to 1.25 x nominal | 0.780 and 1.210 | slow_cold, fast_cold, 20 MHz |
| loop_pm_modes | >= 55 deg | 60.6 deg | slow_cold, 20 MHz |
| cm_pm_modes | >= 55 deg | 69.7 deg | slow_cold, 20 MHz |
| hd3_modes | <= -50 dBc | -70.5 dBc | slow_hot, 40 MHz (7.6 MHz tone) |
| noise_modes | <= 8 pA/rtHz | 4.78 pA/rtHz | slow_hot, 20 MHz |
| power_modes | <= 3.6 mW at typ | 2.132 mW | typ, 20 and 40 MHz |
| mode_settle | <= 1 us | 0.5 ns (one grid step) | every corner |
| mode_offset | <= 20 mV | 1.69 mV | slow_hot |
| ota_gain_modes (stretch) | >= 30 dB | 31.4 dB in the 20 MHz mode, 25.1 dB in the 40 MHz mode (missed) | slow_hot |

The edge against nominal in each mode is given in the next table.

| corner | 10 MHz | 20 MHz | 40 MHz |
|---|---|---|---|
| typ | 0.970 | 0.970 | 0.970 |
| slow_cold | 0.787 | 0.780 | 0.797 |
| slow_hot | 0.790 | 0.788 | 0.795 |
| fast_cold | 1.209 | 1.210 | 1.206 |

The differential output never left the 2 mV band after a mode step at any
corner; its largest excursion was 0.80 mV (slow_cold), so each settling time
is the one grid step of the bench. On the eight mismatch samples at typ the
excursion grew to 2.24 mV and the longest settling time to 6.5 ns, and the
offset after the trim was the same in every mode within 0.3 uV (1.10 to
3.42 mV in magnitude).

The power row's figure comes from the HD3 bench's two tone periods at
600 mVpp. In the 10 MHz mode at typ it reads 2.131 mW, against the channel
bench's 2.112 mW after the trim with a 300 mVpp tone.

## 3. The locked rows in the 10 MHz mode

The locked rows of the benches that the switches load were run again. The
earlier figure is that of `make corners` of 15:06 UTC, before britia_fb.

| row | limit | now | at | before |
|---|---|---|---|---|
| ol_gain | >= 30 dB | 36.68 dB | slow_hot | 36.80 dB |
| ol_gain_stretch | >= 36 dB | 36.68 dB | slow_hot | 36.80 dB |
| loop_pm | >= 55 deg | 58.35 deg | slow_cold | 64.92 deg (fast_cold) |
| cm_pm | >= 55 deg | 63.57 deg | slow_cold | 63.24 deg |
| hd3 | <= -50 dBc | -79.93 dBc | slow_hot | -79.46 dBc |
| noise | <= 8 pA/rtHz | 4.86 pA/rtHz | slow_hot | 4.83 pA/rtHz |
| channel_zt, channel_typ | 70.5 to 73.5 dBohm | 71.96 dBohm | typ | 71.96 dBohm |
| power | <= 3.6 mW | 2.112 mW | typ | 2.112 mW |
| startup | <= 3 us | 1.83 us | typ | 1.83 us |

At typ the rows on railstart, s1loop, ff2loop and headroom read as before
(runs/modes/).

## 4. The planted fault

signoff's `--only` takes whole groups, so the fault fb_enables_swapped was
checked on a copy: the patch applied to britia_fb in build/fault_fb/, and a
scratch configuration that takes that cell ran `signoff sim ... zt --corner
typ,slow_cold,slow_hot,fast_cold --at bw=0,1,2 -j 3` at 18:41 UTC. The row
bandwidth failed in the 20 MHz mode at every corner but fast_cold, as the
next table shows; the 10 and 40 MHz modes read as in the clean cell.

| corner | 20 MHz edge against nominal |
|---|---|
| typ | 0.641 |
| slow_cold | 0.517 |
| slow_hot | 0.521 |
| fast_cold | 0.799 |

## 5. Not run

The crossed corners, the mismatch rows (trim) and the model were not run
with the sized britia_fb. britia_fb is not drawn, so its figures carry the
wire and bottom-plate estimates in the cell. The model rows in the 20 and
40 MHz modes do not exist yet.
