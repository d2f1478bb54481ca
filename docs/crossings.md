# Crossings of the supply, temperature and passive ranges

Beyond the four sign-off corners, each block's shortest bench was run once at the crossings that
the ranges allow (benches/crossings.toml, `make crossings`):

| crossing | process | VDD | temperature | resistors, capacitors |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.71 V | -40 C | low |
| ff_hot_lowvdd | ff | 1.71 V | 85 C | low |
| ff_hot_highrc | ff | 1.89 V | 85 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |

The run behind the table is `signoff sim benches/crossings.toml switch comparator offset loop
loop_sum ota_sum noise --corner ss_cold_lowrc,ff_hot_lowvdd,ff_hot_highrc,ff_cold --samples 0`
on the working tree of the commit that brought the cross-coupled X dummies (nominal devices, 80 s
on a busy machine). The offset bench holds the MDAC1 core's extraction; the other benches hold
schematics, the loop and noise benches with the extraction's wire loads. The startup bench, the
top's shortest (about 15 minutes a corner), was not run at the crossings.

| row | limit | ss_cold_lowrc | ff_hot_lowvdd | ff_hot_highrc | ff_cold |
|---|---|---|---|---|---|
| phase_margin (deg) | >= 55 | 59.8 | 61.2 | 67.8 | 59.0 |
| phase_margin_schematic (deg) | >= 60 | **59.8** | 61.2 | 67.8 | **59.0** |
| main_cm_phase_margin (deg) | >= 45 | 108.0 | 112.5 | 104.8 | 107.8 |
| main_v1cm_phase_margin (deg) | >= 45 | 85.1 | 88.3 | 70.3 | 70.6 |
| sum_phase_margin (deg) | >= 55 | 92.7 | 94.9 | 93.3 | 91.4 |
| sum_cm_phase_margin (deg) | >= 45 | 96.8 | 94.3 | 94.3 | 94.3 |
| loop_sum_op | >= 1 | 1 | 1 | 1 | 1 |
| noise_sndr (dB) | >= 59 | 59.87 | 59.20 | 59.41 | 59.82 |
| ota_sum_saturation (mV) | >= 50 | 72.6 | 70.4 | 61.0 | 62.6 |
| ota_sum_settling (%) | <= 3 | 1.15 | 1.24 | 2.04 | 0.94 |
| switch_ron (ohm) | <= 150 at ss_cold | 136.9 | 168.2 | 153.8 | 90.7 |
| switch_leak (nA) | <= 1 | 0.0008 | 0.0077 | 0.0077 | 0.0008 |
| comparator_ok | >= 1 | 1 | 1 | 1 | 1 |
| comparator_high_nominal (mV) | +-12 | -4.9 | -2.9 | -1.0 | -2.9 |
| comparator_low_nominal (mV) | +-12 | 4.9 | 2.9 | 1.0 | 2.9 |
| comparator_kick (mV) | <= 3 | 2.34 | 1.41 | 0.94 | 1.88 |
| offset_op | >= 1 | 1 | 1 | 1 | 1 |

## Mended since the first crossing run

- ota_sum lost its saturation margin where the supply is low and the devices fast and hot
  (-14.7 mV at ff_hot_lowvdd, 30.0 at ff_hot_highrc, 33.9 at ff_cold in the first run). Its PMOS
  cascode bias is now a VDD-referred replica (docs/failures.md 69), and the bias cell's VCMS
  replica has the input pair's length (66, 67).
- loop_sum's operating point failed at ff_cold (output CM 51 mV over VCM). The preset and the
  loads were re-balanced (68): 14.3 mV.
- The offset bench's output CM was 1.061 V at ff_cold at the end of its third slot. ota_main's
  first-stage CM loop rang through the reset (59); V1 is now held at VM while RSTN is low.

## Misses, not mended

- The main loop keeps 59.0 deg at ff_cold and 59.8 at ss_cold_lowrc on the schematic with the
  extraction's wire loads, over the 55 deg of the specification's row but under the project's 60.
- switch_ron's limit holds at ss_cold only (design review R4). MDAC2's top-plate switch reads
  168 ohm at ff_hot_lowvdd, and its output switch 182 ohm at the sign-off corner ss_hot, where
  the residue rows are judged with them in place.
