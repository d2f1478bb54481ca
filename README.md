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

This is a first cut: every block is on transistors and the IP does its job at the typical
corner; nothing is drawn yet, and several rows are still open (see the table and
`signoff/pending`).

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

From the fourth sign-off run of this issue: `make test` (`.ci/run`) on a clean clone of the
commit "Gate monitor: a gate turns on when it rises through 20-80 %", schematic netlists with
estimated wire loads; nothing is drawn or extracted yet. Its verdict was SIGNOFF FAIL only for the
ORST fault, which then got its pending row; the fifth run (`.ci/run` with an empty HOME on a
clean clone of the commit that added it) gave the same figures and ended SIGNOFF OPEN, exit 0.
"open" rows are in `signoff/pending` with their reason.

| row | limit | tt | ss_cold | ss_hot | ff_hot | state |
|---|---|---|---|---|---|---|
| residue_error (residue.err_mv) | <= 1.2 mV | 0.196 | 0.158 | 0.205 | 0.377 | met (schematic) |
| residue_error_26m (stretch) | <= 1.2 mV | 0.204 | | | | met |
| input_step (technique.step_mv) | <= 80 mV | 226 | not measured (note) | 247 | 207 | open |
| settle_time (technique.settle_ns) | reported | 19.0 | | 19.3 | 16.3 | |
| reset_input_step (mV) | reported | 238 | | 255 | 226 | |
| reset_settle_time (ns) | reported | 22.3 | | 27.9 | 17.7 | |
| settle_speedup (stretch) | >= 20 % | 14.7 | | | | missed |
| comparator_high_3sigma | 3 sigma <= 60 mV, 50 samples | -30.2 / +20.5 (mean -/+ 3 sigma) | | | | met (samples at tt) |
| comparator_low_3sigma | 3 sigma <= 60 mV, 50 samples | -28.1 / +32.0 | | | | met (samples at tt) |
| ota_offset (stretch) | reported, 50 samples | -24.4 / +25.3 mV | | | | |
| phase_margin (loop.pm_deg) | >= 55 deg | 67.5 | 71.9 | 68.6 | 64.3 | met |
| power (residue.power_mw) | <= 3 mW | 1.745 | (1.19) | (1.61) | (2.66) | met |
| model_match, model_sndr | 0.4 mV, 57 dB | | | | | open: the model comes later |

Note: at ss_cold the technique bench stops on its gate-order monitor: MDAC2's PO gate is still
partly on when MDAC1's feedback opens (docs/failures.md 34).

The project's own rows (design review), same run: seq_logic 0 failures of 51,203 checks;
switch_ron 136.9 ohm at ss_cold (<= 150); switch_leak <= 0.008 nA (<= 1); residue_held
0.024-0.080 mV (<= 0.1); residue_memory 0.048-0.139 mV/V (within +-0.5); comparator_kick
<= 1.56 mV (<= 3); ota_sum_saturation >= 54.5 mV (>= 50); ota_sum_settling <= 2.06 % (<= 3).

Bench times of that run (8 cores; sum of its runs and the longest run, in seconds): residue
1374 / 373, technique 1151 / 311, residue26 331, comparator 54 runs 326 / 7.5, offset 50 runs
42, ota_sum 28, loop 3, switch 1; planted faults: ORST 1172 / 303, comparator faults 281 and 291,
loop 2. The whole run took about 19 minutes (spec 534 s, faults 590 s).

## Commands

    make          # the residue bench at typical: residue error and supply power
    make test     # pytest, then `signoff run signoff/bhapre.toml`, then signoff/pending and each bench's time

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
- `benches/` plain ngspice decks, one a row group; `benches/gate_monitor.inc` the gate-order monitor
- `scripts/` Python (numpy, scipy): the benches' post scripts, the settling measurement, the case writer
- `signoff/` the sign-off configuration, the locked limits' copy, the pending list
- `tests/` pytest cases (tests/python), the logic bench (tests/logic), inputs (tests/cases),
  planted faults (tests/faults)
- `docs/` datasheet, design failures, the design review table; `doc/design_review.rst` the cases of
  the second review of the plan
