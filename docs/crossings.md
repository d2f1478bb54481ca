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
on the working tree of commit 030f435 (nominal devices, 34 s on 8 cores). The offset bench holds
the MDAC1 core's extraction; the other benches hold schematics. The startup bench, the top's
shortest (about 15 minutes a corner), was not run at the crossings.

| row | limit | ss_cold_lowrc | ff_hot_lowvdd | ff_hot_highrc | ff_cold |
|---|---|---|---|---|---|
| phase_margin (deg) | >= 55 | 61.4 | 62.5 | 68.6 | 60.8 |
| phase_margin_schematic (deg) | >= 60 | 61.4 | 62.5 | 68.6 | 60.8 |
| main_cm_phase_margin (deg) | >= 45 | 107.4 | 111.9 | 103.9 | 107.3 |
| main_v1cm_phase_margin (deg) | >= 45 | 95.1 | 97.3 | 86.6 | 83.1 |
| loop_sum_op | >= 1 | 1 | 1 | 1 | **0** |
| noise_sndr (dB) | >= 59 | 59.93 | 59.27 | 59.51 | 59.88 |
| ota_sum_saturation (mV) | >= 50 | 80.9 | **-14.7** | **30.0** | **33.9** |
| ota_sum_settling (%) | <= 3 | 1.13 | 1.24 | 2.14 | 0.92 |
| switch_ron (ohm) | <= 150 at ss_cold | 136.9 | 168.2 | 153.8 | 90.7 |
| switch_leak (nA) | <= 1 | 0.0008 | 0.0077 | 0.0077 | 0.0008 |
| comparator_ok | >= 1 | 1 | 1 | 1 | 1 |
| comparator_high_nominal (mV) | +-12 | -4.9 | -2.9 | -1.0 | -2.9 |
| comparator_low_nominal (mV) | +-12 | 4.9 | 2.9 | 1.0 | 2.9 |
| comparator_kick (mV) | <= 3 | 2.34 | 1.41 | 0.94 | 1.88 |
| offset_op | >= 1 | 1 | 1 | 1 | **0** |

## Misses, not mended

- ota_sum loses its saturation margin wherever the supply is low and the devices fast and hot
  (-14.7 mV at ff_hot_lowvdd, the PMOS cascodes at the 1.32 V output), and at ff_cold (33.9 mV,
  the tail). Its cascode bias follows the bias current, which is largest at fast and hot; a
  triode-PMOS replica for that bias is the likely mend and is not built. The bias cell's VCMS
  replica (XNR) still has the input pair's old length 0.15 where the pair is now 0.25.
- loop_sum's operating-point check fails at ff_cold: ota_sum's output CM sits 51 mV above VCM
  (its limit is 50 mV), so no margin is printed there.
- The offset bench's output CM is 1.061 V at ff_cold at the end of its third slot (limit
  VCM +- 150 mV): ota_main's CMFB has not pulled the CM in after the reset in that short run.
- switch_ron's limit holds at ss_cold only (design review R4). MDAC2's top-plate switch reads
  168 ohm at ff_hot_lowvdd, and its output switch 182 ohm at the sign-off corner ss_hot, where
  the residue rows are judged with them in place.
