# cmfb_alone over the corners

Made by `tclsh scripts/corners.tcl -jobs 4 -samples 8 -config signoff/britia_cmfb.toml -out runs/cells cmfb_alone` on 2026-12-21 08:29 UTC, which ran `signoff sim signoff/britia_cmfb.toml cmfb_alone --corner typ,slow_cold,slow_hot,fast_cold --samples 8 -j 4 --out build/corners/runs_cells`.
Generated file; failures are recorded, not dropped.

| run | vout_at | vcm_at | offset_mv | cmc_gain | failure |
|---|---|---|---|---|---|
| typ sample 1 | 0.705179 | 0.7203203 | -15.1413 | 7.5262503234 |  |
| typ sample 2 | 0.7144876 | 0.7199925 | -5.5049 | 7.4926772351 |  |
| typ sample 3 | 0.7228653 | 0.7202541 | 2.6112 | 7.5147030097 |  |
| typ sample 4 | 0.705993 | 0.720267 | -14.274 | 7.5843515302 |  |
| typ sample 5 | 0.7080992 | 0.7203866 | -12.2874 | 7.4779242064 |  |
| typ sample 6 | 0.7138593 | 0.7195322 | -5.6729 | 7.5112281434 |  |
| typ sample 7 | 0.7052979 | 0.7196764 | -14.3785 | 7.6489986324 |  |
| typ sample 8 | 0.712956 | 0.7201586 | -7.2026 | 7.5174759232 |  |
| slow_cold sample 1 | 0.667359 | 0.6843044 | -16.9454 | 7.93654557 |  |
| slow_cold sample 2 | 0.67801 | 0.683993 | -5.983 | 7.8742783904 |  |
| slow_cold sample 3 | 0.6876377 | 0.6842415 | 3.3962 | 7.8950193815 |  |
| slow_cold sample 4 | 0.6678509 | 0.6842537 | -16.4028 | 8.0057205333 |  |
| slow_cold sample 5 | 0.6705322 | 0.6843673 | -13.8351 | 7.871157828 |  |
| slow_cold sample 6 | 0.6773094 | 0.6835556 | -6.2462 | 7.9005048231 |  |
| slow_cold sample 7 | 0.6674908 | 0.6836926 | -16.2018 | 8.0822426156 |  |
| slow_cold sample 8 | 0.6746217 | 0.6841508 | -9.5291 | 7.9247993712 |  |
| slow_hot sample 1 | 0.66805 | 0.6843044 | -16.2544 | 7.4344876956 |  |
| slow_hot sample 2 | 0.677412 | 0.683993 | -6.581 | 7.3998669495 |  |
| slow_hot sample 3 | 0.6851147 | 0.6842415 | 0.8732 | 7.4053693463 |  |
| slow_hot sample 4 | 0.6690917 | 0.6842538 | -15.1621 | 7.4814769442 |  |
| slow_hot sample 5 | 0.6710931 | 0.6843674 | -13.2743 | 7.3946566169 |  |
| slow_hot sample 6 | 0.6769717 | 0.6835556 | -6.5839 | 7.4134884749 |  |
| slow_hot sample 7 | 0.6687055 | 0.6836926 | -14.9871 | 7.529774248 |  |
| slow_hot sample 8 | 0.6768741 | 0.6841508 | -7.2767 | 7.4168630698 |  |
| fast_cold sample 1 | 0.7421697 | 0.7563361 | -14.1664 | 7.4223446556 |  |
| fast_cold sample 2 | 0.7515098 | 0.755992 | -4.4822 | 7.3744393998 |  |
| fast_cold sample 3 | 0.7607889 | 0.7562666 | 4.5223 | 7.4113479621 |  |
| fast_cold sample 4 | 0.742689 | 0.7562801 | -13.5911 | 7.4949731921 |  |
| fast_cold sample 5 | 0.7449657 | 0.7564057 | -11.44 | 7.3571057901 |  |
| fast_cold sample 6 | 0.7506438 | 0.7555088 | -4.865 | 7.4006020789 |  |
| fast_cold sample 7 | 0.7416148 | 0.7556602 | -14.0454 | 7.5806513281 |  |
| fast_cold sample 8 | 0.7486395 | 0.7561663 | -7.5268 | 7.4170452018 |  |

The rows on this bench, as signoff printed them:

    row cmfb_offset, met: -16.9454 mV (at least -30, at most 30) at slow_cold sample 1; 32 values from -16.945 to 4.5223
