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
core's children alone (loop, noise, with the extraction's bus loads), are schematic. Sources:
- **run C**: the whole sign-off, `.ci/run` with an empty HOME on a clean clone of commit 030f435
  (8 cores, 73.5 minutes: spec 57 minutes, faults 15). Its verdict was SIGNOFF FAIL on one item
  only, the planted ORST fault, whose row already fails on the extraction; commit 6ada998 lists it
  in `signoff/pending` and changes nothing else. The sign-off was not run again on that commit
  (a faults-only run was stopped by its own 25-minute limit while it reran the clean rows).
- **run S**: `signoff sim signoff/bhapre.toml loop loop_sum noise ota_sum switch offset --corner
  tt,ss_cold,ss_hot,ff_hot --samples 0` and `... comparator` (50 samples a corner) on commit
  6ada998, the same circuits and benches as run C, for the per-corner figures of those benches
  (run C's run folders were emptied by the faults-only run).
- **run E**: residue at tt on the extraction with tstep 1 ns (commit 030f435's tree), for power.
- **run G**: `signoff sim signoff/bhapre.toml residue`, `... startup`, `... loop` and `... noise`
  at tt, ss_cold, ss_hot and ff_hot on the tree of the commit that brought the cross-coupled X
  dummies (the final layout, extracted), and `signoff run signoff/mdac1_core.toml --only spec`.
  Residue: err_mv 0.351 / 0.346 / 0.292 / 0.589 mV, mem_mv_per_v -0.060 / -0.030 / -0.069 /
  -0.067, held_diff_mv 0.197 / 0.189 / 0.187 / 0.072, output CM moves (ota_main) -0.30 / -1.15 /
  -2.89 / -0.21 mV and (ota_sum) 0.04 / 0.12 / 0.15 / -0.05 mV, power 2.34 mW at tt. Startup:
  first_ok_slot 4 / 9 / 8 / 6. Loop: pm_deg 60.3 to 68.6 (60.3 at ff_hot), v1cm 76.2 to 85.7;
  noise allows 59.15 to 60.03 dB. core_gain_error 0.134 / 0.119 / 0.169 % at tt / ss_cold /
  ff_hot. The rows of the table below that name runs C, S and E were not rerun on this tree
  except through the sign-off of `.ci/run`.

| row | limit | tt | ss_cold | ss_hot | ff_hot | netlist | state |
|---|---|---|---|---|---|---|---|
| residue_error (residue.err_mv) | <= 1.2 mV | 7.17 | 5.57 | 6.59 | 12.44 | extracted | open (run C) |
| function_tt | <= 1.2 mV | 7.17 | | | | extracted | open (run C) |
| residue_error_26m (stretch) | <= 1.2 mV | 7.10 | | | | extracted | missed (run C) |
| input_step (technique.step_mv) | <= 80 mV | 51.7 | 52.9 | 53.7 | 55.9 | extracted | met (run C) |
| settle_time (ns, reported) | | 18.0 | 20.7 | 22.5 | 20.6 | extracted | run C |
| reset_input_step, reset_settle_time | reported | 188-211 mV, 19.3-22.3 ns over the corners | | | | extracted | run C |
| settle_speedup (stretch) | >= 20 % | 15.1 | | | | extracted | missed (run C) |
| comparator_high_3sigma (mean -/+ 3 sigma, 50 samples) | <= 60 mV | -30.2 / +20.5 | -32.0 / +21.9 | -30.1 / +21.3 | -30.1 / +19.9 | schematic | met (run S) |
| comparator_low_3sigma (mean -/+ 3 sigma, 50 samples) | <= 60 mV | -28.1 / +32.0 | -29.5 / +34.4 | -29.5 / +32.3 | -27.6 / +32.0 | schematic | met (run S) |
| ota_offset (stretch) | reported | no figure: 2 of 200 samples failed the bench's operating-point bound at ff_hot | | | | extracted | run C |
| phase_margin (loop.pm_deg) | >= 55 deg | 64.6 | 68.9 | 68.0 | 61.7 | schematic, extraction's loads | met (run S) |
| main_cm_phase_margin | >= 45 deg | 105.5 | 102.3 | 104.5 | 110.4 | schematic | met (run S) |
| sum_phase_margin | >= 55 deg | 93.2 | 92.2 | 95.0 | 94.2 | schematic | met (run S) |
| sum_cm_phase_margin | >= 45 deg | 94.6 | 94.2 | 93.0 | 94.9 | schematic | met (run S) |
| startup (first_ok_slot) | <= 8 | 11 | 11 | 11 | 12 | extracted | open (run C) |
| power (residue.power_mw) | <= 3 mW | 2.25 | | | | extracted | met (run E; met in run C) |
| model_match, model_sndr | 0.4 mV, 57 dB | | | | | | not built |
| logic_bench (seq.seq_failures) | 0 | 0 of 51,203 checks | | | | RTL | met (run C) |
| logic_setup_slack, logic_hold_slack, logic_route_violations | >= 0 ns, 0 | | | | | | not built |

The project's own rows: phase_margin_schematic (>= 60 deg) as phase_margin above;
main_v1cm_phase_margin 90.6 / 98.8 / 99.5 / 87.4 deg; ota_sum_saturation 68.2 / 69.9 / 55.6 /
58.3 mV (>= 50) and ota_sum_settling 1.24 / 2.81 / 2.54 / 1.08 % (<= 3); noise_sndr 59.69 /
60.11 / 59.59 / 59.24 dB (>= 59; .noise estimate, ota_main 223 / 189 / 228 / 258 uV referred to
the stage input); switch_ron 136.9 ohm at ss_cold (<= 150); loop_op, loop_sum_op, noise_op,
offset_op, comparator_ok 1 at every corner; comparator_kick <= 1.56 mV (<= 3) and the
nominal thresholds -2.93 / +2.93 mV (+-12) at every corner (run S). Residue rows on the extraction (run C, tt /
ss_cold / ss_hot / ff_hot): held_diff_mv 0.208 / 0.204 / 0.183 / 0.024 (<= 0.1, open),
mem_mv_per_v -6.69 / -4.89 / -5.91 / -11.27 (+-0.5, open), residue_cm 1.4-11.8 mV (<= 1, open),
gate-order rows and residue_crossings 0; seq_timing rows met (run C). On the schematic core the
residue error is 0.32 / 0.22 / 0.31 / 0.46 mV (docs/failures.md 56). The extracted residue error
comes from the X bus's coupling to the banks' top plates (docs/failures.md 57): with those six
capacitors split to ground the same extraction gives 0.28 mV at tt. signoff/mdac1_core.toml: drc
and lvs pass (177 devices, 51 ports), pex, the layout fault caught, core_gain_error 0.0099 /
0.0006 / 0.035 % at tt / ss_cold / ff_hot on the extraction (open only because its bench's bias
and MDAC2 cells are not drawn). The crossings are in docs/crossings.md.

Bench times of run C (sum of its runs and the longest, in seconds): technique 6123 / 1627,
startup 5358 / 1438, residue 4253 / 1101, offset (204 runs) 3288 / 28, comparator (204 runs) 1992 / 14, residue26 998, ota_sum 83, loop, loop_sum, noise and switch under 30 together; the whole run
23,089 core-seconds in 454 runs.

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
  signoff bench seq_timing (scripts/seq_timing.py) against the gap windows simulated from clkgen
- `layout/mdac1_core.tcl` the MDAC1 core, drawn by Magic with the kit's device generators;
  `signoff/mdac1_core.toml` its drc, lvs, pex and core row
- `benches/` plain ngspice decks, one a row group; `benches/gate_monitor.inc` the gate-order monitor
- `scripts/` Python (numpy, scipy): the benches' post scripts, the settling measurement, the case writer
- `signoff/` the sign-off configuration, the locked limits' copy, the pending list
- `tests/` pytest cases (tests/python), the logic bench (tests/logic), inputs (tests/cases),
  planted faults (tests/faults)
- `docs/` datasheet, design failures, the crossings, the layout plot (scripts/layout_png.py);
  `doc/design_review.rst` the design review's findings with the test or run that covers each
