# Bhapre

Bhapre is the first stage of a 10-bit, 20 MS/s pipeline ADC in SKY130 at 1.8 V: a fully
differential, double-sampled 1.5-bit MDAC (flip-around, Cs = Cf = 0.5 pF a side) whose main
OTA is shared by three rotating capacitor banks, and whose load, the four rotating sampling banks
of MDAC2 (1 pF a side), is pre-charged by a summing OTA before it is connected. The summing OTA
drives the load to 2.5 Vin - 1.5 D Vref, the estimate that leaves the main OTA no initial step
for the residue 2 Vin - D Vref, so that the main OTA starts each evaluation inside its linear
range. The technique is that of "A novel passive charge re-distribution technique for switched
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
        │ Cs,Cf 0.5 pF │ │ 5:3:2 Cu   │  │ StrongARM   │
        └──┬───────▲───┘ └──┬─────▲───┘  └──────┬──────┘
         X │       │OUT   SX│     │SO           │ DH, DL
        ┌──▼───────┴──┐  ┌──▼─────┴───┐         ▼
        │  ota_main   │  │  ota_sum   │   ┌───────────┐   CLK, RSTN
        │ 2-stage FC  │  │ telescopic │   │ seq (SV,  │◄──────────────
        │ Miller, SC  │  │ SC CMFB    │   │ d_cosim)  │── D1H, D1L
        │ CMFB        │  └─────┬──────┘   └─────┬─────┘
        └──────┬──────┘        │ SO             │ 32 enables
          OUTP/OUTN ──────┐    │          ┌─────▼─────┐   ┌────────┐
                          ▼    ▼          │ drv × 48  │◄──│ clkgen │◄── CLK
                   ┌────────────────┐     └───────────┘   └────────┘
                   │ mdac2_bank × 4 │◄── S2P/S2N (stage-2 slot)
                   │ Cs2+Cf2 1 pF   │      bias ──► ota_main, ota_sum, VCMX, VCMS
                   └────────────────┘
```

Slot timing (one CLK period, 50 ns): GAPE opens the sampling switches at the CLK rise, GAPL the
other ending connections 0.3 ns later, GAPM the main OTA's feedback after MDAC2's bottom plates,
ORST equalizes the OTA inside the gap, and every new connection closes when the gap ends at
about 2.5 ns. The sequencer (logic/seq.sv) rotates the banks (mod 3, 4 and 2) on SEQCK inside the
gap. docs/datasheet.md has the ports, timing and changes from the original design.

## Results

RESULTS_TABLE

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
- `logic/seq.sv` the bank sequencer (synthesisable SystemVerilog, run in ngspice by d_cosim with Icarus)
- `benches/` plain ngspice decks, one a row group; `benches/gate_monitor.inc` the gate-order monitor
- `scripts/` Python (numpy, scipy): the benches' post scripts, the settling measurement, the case writer
- `signoff/` the sign-off configuration, the locked limits' copy, the pending list
- `tests/` pytest cases (tests/python), the logic bench (tests/logic), inputs (tests/cases),
  planted faults (tests/faults)
- `docs/` datasheet, design failures, the design review table
