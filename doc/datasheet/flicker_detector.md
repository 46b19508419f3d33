# flicker_detector datasheet

This datasheet of cace/flicker_detector.yaml was written by gaiter report from the run `bin/gaiter run cace/flicker_detector.yaml` on 2026-12-25 07:09 UTC at commit 418f02f.

## Clock edge errors

The parameter clock_edges could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| edge_errors | edges | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 0 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.05 V.

## Clock edge errors under mismatch

The parameter clock_edges_mismatch could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| edge_errors | edges | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 0 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.05 V.

## Clock start

The parameter clock_start could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| first_edge_ms | ms | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 50 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.05 V.

## Detector current

The parameter detector_current could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| idd_na | nA | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 500 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.05 V.

## Detector area

The parameter detector_area was not run (tool magic_area is not run by gaiter).

## Fast filter cut-off

The parameter lpf_fast_cutoff was run once on the bench lpf.sp.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| fc_fast_hz | Hz |  | 66.7 | 100 | 150 | 1 | 93.909 | 93.909 | 93.909 | pass |

The conditions were fixed at vdd = 1.0 V, temperature = 27 °C and corner = tt.

## Slow filter cut-off

The parameter lpf_slow_cutoff was run once on the bench lpf.sp.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| fc_slow_hz | Hz |  | 6.67 | 10 | 15 | 1 | 10.064 | 10.064 | 10.064 | pass |

The conditions were fixed at vdd = 1.0 V, temperature = 27 °C and corner = tt.

## Filter sink current

The parameter bias_sink_current was run 45 times on the bench bias.sp.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| iu_pa | pA | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  | 6 |  | 45 | 3.91878 | 6.12676 | 9.74025 | measured |

![iu_pa against vdd](bias_sink_current-iu_pa-vdd.png)

![iu_pa against temperature](bias_sink_current-iu_pa-temperature.png)

## Clock edge errors at 0.55 V

The parameter clock_edges_055 could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| edge_errors | edges | temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 0 | 1 |  |  |  | fail |

The other conditions were fixed at vdd = 0.55 V, vddh = 3.3 V, vin = 0.5 V and amp = 0.05 V.

## Clock edge errors at 15 mV

The parameter clock_edges_shallow could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| edge_errors | edges | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 0 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.015 V.

## Clock edge errors at 200 mV

The parameter clock_edges_deep could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| edge_errors | edges | vdd = 0.9, 1.0, 1.1 V<br>temperature = 0, 27, 70 °C<br>corner = tt, ss, ff, sf, fs |  |  | 0 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.2 V.

## Clock edge errors from -40 °C to 85 °C

The parameter clock_edges_wide_temp could not run, because its bench benches/clock.sp does not exist, so each of its figures fails.

| figure | unit | conditions | minimum | typical | maximum | runs | least | at typical | greatest | result |
|---|---|---|---|---|---|---|---|---|---|---|
| edge_errors | edges | vdd = 0.9, 1.0, 1.1 V<br>temperature = -40, 85 °C<br>corner = tt, ss, ff, sf, fs |  |  | 0 | 1 |  |  |  | fail |

The other conditions were fixed at vddh = 3.3 V, vin = 0.5 V and amp = 0.05 V.
