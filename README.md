# Bhapre

Bhapre is the first stage of a 10-bit, 20 MS/s pipeline ADC in SKY130 at 1.8 V: a fully
differential, double-sampled 1.5-bit MDAC (flip-around, Cs = Cf = 0.5 pF a side) whose main
OTA is shared by three rotating capacitor banks, and whose load, the four rotating sampling banks
of MDAC2 (1 pF a side), is pre-charged by a summing OTA before it is connected. The summing OTA
drives the load to 3.2 Vin - 1.8 D Vref, the estimate that leaves the main OTA no initial step
for the residue 2 Vin - D Vref once the load shares its charge with the output node (the paper's
2.5 Vin - 1.5 D Vref, with the output node's own capacitance and the Miller capacitor counted),
so that the main OTA starts each evaluation inside its linear range. The main OTA's Miller
capacitors are four switched pairs that ride with the MDAC2 banks and are pre-charged with them.
The technique is that of "A novel passive charge re-distribution technique for switched
capacitor residue circuits" (sections III and IV), ported from 1.2 V to SKY130 at 1.8 V. Its main
figure is the residue error.

Every block is on transistors and the IP does its job at every corner on the schematic. The
MDAC1 core (ota_main, its three banks and its four Miller pairs, cells/mdac1_core.spice) is drawn
by a Magic script (layout/mdac1_core.tcl, `make layout`), passes DRC and LVS, and the residue
benches simulate its extraction. On that extraction the residue error is met at every corner;
what is still missed is listed, with its figure, in `signoff/pending`.

![MDAC1 core layout](docs/mdac1_core.png)

## Block diagram

```
            REFP REFN VCM                                 PCEN
              |    |   |                                    |
 INP/INN ──────┬──────────────┬────────────────┐            |
               │              │                │            |
        ┌──────▼───────┐ ┌────▼───────┐  ┌─────▼───────┐    |
        │ mdac1_bank×3 │ │ sum_bank×2 │  │ comparator×2│◄── ladder (±Vref/4 taps, 1 pF)
        │ Cs,Cf 0.5 pF │ │ 16:9:5 Cu  │  │ StrongARM   │
        └──┬───────▲───┘ └──┬─────▲───┘  └──────┬──────┘
         X │       │OUT   SX│     │SO           │ DH, DL
        ┌──▼───────┴──┐  ┌──▼─────┴───┐         ▼
        │  ota_main   │  │  ota_sum   │   ┌───────────┐   CLK, RSTN
        │ 2-stage FC  │  │ telescopic │   │ seq (SV,  │◄──────────────
        │ Miller, SC  │  │ SC CMFB    │   │ d_cosim)  │── D1H, D1L
        │ CMFB        │  └─────┬──────┘   └─────┬─────┘
        └──┬───▲────┬─┘        │ SO             │ 32 enables
      MP/MN│   │    │OUTP/OUTN │          ┌─────▼─────┐   ┌────────┐
        ┌──▼───┴────▼──────────▼─┐        │ drv × 56  │◄──│ clkgen │◄── CLK
        │ miller_pair × 4 (Cc)   │        └───────────┘   └────────┘
        │ mdac2_bank × 4, 1 pF   │◄── S2P/S2N (stage-2 slot)
        └────────────────────────┘      bias ──► ota_main, ota_sum, VCMX, VCMS
```

Slot timing (one CLK period, 50 ns): GAPE opens the sampling switches at the CLK rise, GAPL the
other ending connections 0.3 ns later, GAPM the main OTA's feedback after MDAC2's bottom plates,
ORST equalizes the OTA inside the gap, and every new connection closes when the gap ends at
about 2.5 ns. The sequencer (logic/seq.sv) rotates the banks (mod 3, 4 and 2) on SEQCK inside the
gap. docs/datasheet.md has the ports, timing and changes from the original design.

## Results

The MDAC1 core is simulated from its extraction wherever a bench holds it (residue, residue26,
technique, startup, offset: "extracted" below); the other blocks, and the benches that hold the
core's children alone (loop, noise, with the extraction's bus loads), are schematic. Every figure
below is from **run I**: `.ci/run` with an empty HOME on a clean clone of commit 08c7009 (8
cores). Its sign-off of signoff/bhapre.toml took 2152 s for the spec rows and ended the spec
group OPEN, every failure listed in `signoff/pending`; its four planted faults were caught.
signoff/mdac1_core.toml ended OPEN, core_gain_error listed.

The residue and input-step figures are taken with the supply and the bias settled before RSTN
rises: the residue and technique benches start from the DC operating point with VDD, the
references and VCM up, and hold RSTN low for 2.5 slots. The datasheet's RSTN row names the reset
that the IP needs after power-up (at least 2 us once VDD is within 1.71 .. 1.89 V). With a shorter
reset the residues and ota_sum's pre-charge start later, as the startup row shows with its
bench's own reset.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | state |
|---|---|---|---|---|---|---|---|
| residue_error (residue.err_mv) | <= 1.2 mV | 0.351 | 0.346 | 0.292 | 0.589 | extracted | met |
| function_tt | <= 1.2 mV | 0.351 | | | | extracted | met |
| residue_error_26m (stretch) | <= 1.2 mV | 0.351 | | | | extracted | met |
| input_step (technique.step_mv) | <= 80 mV | 54.1 | 54.8 | 56.4 | 59.3 | extracted | met |
| settle_time (ns, reported) | | 12.8 | 21.7 | 22.3 | 12.0 | extracted | reported |
| reset_input_step (mV), reset_settle_time (ns) | reported | 195.9, 17.2 | 207.9, 19.2 | 200.0, 20.7 | 188.9, 14.7 | extracted | reported |
| settle_speedup (stretch) | >= 20 % | 25.9 | | | | extracted | met |
| comparator_high_3sigma (mean -/+ 3 sigma, 50 samples) | <= 60 mV | -30.2 / +20.5 | -32.0 / +21.9 | -30.1 / +21.3 | -30.1 / +19.9 | schematic | met |
| comparator_low_3sigma (mean -/+ 3 sigma, 50 samples) | <= 60 mV | -28.1 / +32.0 | -29.5 / +34.4 | -29.5 / +32.3 | -27.6 / +32.0 | schematic | met |
| ota_offset (stretch, mean -/+ 3 sigma, 50 samples) | reported | -25.8 / +21.1 | -25.6 / +21.3 | -25.0 / +21.2 | -26.4 / +21.0 | extracted | reported |
| phase_margin (loop.pm_deg) | >= 55 deg | 63.7 | 68.6 | 67.7 | 60.3 | schematic, extraction's loads | met |
| main_cm_phase_margin | >= 45 deg | 106.2 | 103.1 | 105.4 | 111.0 | schematic | met |
| sum_phase_margin | >= 55 deg | 93.2 | 92.2 | 95.0 | 94.2 | schematic | met |
| sum_cm_phase_margin | >= 45 deg | 94.5 | 96.9 | 94.9 | 93.5 | schematic | met |
| startup (first_ok_slot; RSTN 3.5 slots after a 50 ns ramp) | <= 8 | 4 | 9 | 8 | 6 | extracted | open (ss_cold) |
| power (residue.power_mw) | <= 3 mW | 2.34 | | | | extracted | met |
| model_match, model_sndr | 0.4 mV, 57 dB | | | | | | not built |
| logic_bench (seq.seq_failures) | 0 | 0 | | | | RTL | met |
| logic_setup_slack, logic_hold_slack, logic_route_violations | >= 0 ns, 0 | | | | | | not built |

The project's own rows, run I (tt / ss_cold / ss_hot / ff_hot):

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
|---|---|---|---|---|---|---|
| residue_held (mV) | <= 0.1 | 0.197 | 0.189 | 0.187 | 0.072 | open |
| residue26_held (mV) | <= 0.1 | 0.193 | | | | open |
| residue_cm (mV) | <= 1 | 0.30 | 1.15 | 2.89 | 0.21 | open (ss_cold, ss_hot) |
| residue26_cm (mV) | <= 1 | 0.36 | | | | met |
| residue_memory, residue_memory_neg (mV/V) | +-0.5 | -0.060 | -0.030 | -0.069 | -0.067 | met |
| gate overlap, gate order, residue_crossings | 0 | 0 | 0 | 0 | 0 | met |
| phase_margin_schematic (deg) | >= 60 | 63.7 | 68.6 | 67.7 | 60.3 | met |
| main_v1cm_phase_margin (deg) | >= 45 | 77.2 | 82.4 | 85.7 | 76.2 | met |
| noise_sndr (dB, .noise estimate) | >= 59 | 59.60 | 60.03 | 59.49 | 59.15 | met |
| ota_sum_saturation (mV) | >= 50 | 66.3 | 57.1 | 63.0 | 55.6 | met |
| ota_sum_settling (%) | <= 3 | 1.25 | 2.84 | 2.51 | 1.23 | met |
| seq_seqck_slack (ns) | >= 0 | 0.618 | 0.164 | 0.417 | 0.623 | met |
| seq_orst_after, seq_orst_before (ns) | >= 0 | 0.254, 0.739 | 0.338, 0.947 | 0.348, 0.967 | 0.199, 0.605 | met |
| switch_ron (ohm, ss_cold) | <= 150 | | 136.9 | | | met |
| comparator_kick (mV) | <= 3 | 1.56 | 1.56 | 1.25 | 1.56 | met |
| comparator_high/low_nominal (mV) | +-12 | -2.93 / +2.93 | -2.93 / +2.93 | -2.93 / +2.93 | -2.93 / +2.93 | met |
| loop_op, loop_sum_op, noise_op, offset_op, comparator_ok | >= 1 | 1 | 1 | 1 | 1 | met |

signoff/mdac1_core.toml in run I: drc and lvs pass, pex, the layout fault caught by lvs;
core_gain_error 0.134 / 0.119 / 0.169 % at tt / ss_cold / ff_hot on the extraction (open,
docs/failures.md 75). The crossings are in docs/crossings.md. held_diff_mv and ota_main's
output-CM move on the extraction are the residue figures still open; their causes are not found
(docs/failures.md 62, 70).

Bench times of run I (sum of its runs and the longest, in seconds): technique 4596 / 1200,
residue 3531 / 931, startup 2788 / 727, offset (204 runs) 1667 / 14, comparator (204 runs) 1285 /
8, residue26 848, ota_sum 68, the faults' runs 68, loop, loop_sum, noise and switch under 30
together; 14,878 core-seconds in 453 runs, 39.1 minutes for the whole `.ci/run` (the faults 102
s). Run H, on commit c00f07b with the same benches but for the startup bench's tolerances and
the ORST fault's bench (docs/failures.md 76), took 49.0 minutes. Run J, the same on commit
d7cef07 (which changed only documents), took 32.5 minutes (12,832 core-seconds; the spec rows
1788 s, startup up to 489 s, technique up to 1042 s), with the same figures. On this machine the
same startup run took from 317 to 727 s at different times (note 76), so these times vary as much.

## Commands

    make          # the residue bench at typical: residue error and supply power
    make test     # pytest, then `signoff run` on signoff/mdac1_core.toml and signoff/bhapre.toml,
                  # then signoff/pending and each bench's time
    make layout   # the MDAC1 core's GDS (build/layout/mdac1_core.gds) from its Magic script
    make crossings  # each block's shortest bench at the range crossings (docs/crossings.md)

`.ci/run` installs what the tests use and runs `make test`.

`signoff` (on PATH; `signoff help`) is a tool this project needs: it is the project's
sign-off, and its last line decides. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is listed, with its reason, in `signoff/pending`.

## Layout of the repository

- `cells/` one block a file, hand-written SPICE (clkgen.spice is written by scripts/gen_clkgen.py);
  `cells/bhapre.spice` is the top, .included by the benches
- `logic/seq.sv` the bank sequencer (synthesisable SystemVerilog, run in ngspice by d_cosim with Icarus);
  `flow/seq/` its synthesis (yosys), sizing (OpenROAD) and timing and power (OpenSTA), run by the
  signoff bench seq_timing (scripts/seq_timing.py) against the gap windows simulated from clkgen,
  which also times clkgen's ORST against the switch gates
- `layout/mdac1_core.tcl` the MDAC1 core, drawn by Magic with the kit's device generators;
  `signoff/mdac1_core.toml` its drc, lvs, pex and core row
- `benches/` plain ngspice decks, one a row group; `benches/gate_monitor.inc` the gate-order monitor
- `scripts/` Python (numpy, scipy): the benches' post scripts, the settling measurement, the case writer
- `signoff/` the sign-off configuration, the locked limits' copy, the pending list
- `tests/` pytest cases (tests/python), the logic bench (tests/logic), inputs (tests/cases),
  planted faults (tests/faults)
- `docs/` datasheet, design failures, the crossings, the layout plot (scripts/layout_png.py);
  `doc/design_review.rst` the design review's findings with the test or run that covers each
