# Bhapre datasheet (first cut, schematic)

First stage of a 10-bit, 20 MS/s pipeline ADC: a fully differential, double-sampled 1.5-bit
MDAC with a pre-charged load, in SKY130 (sky130A) at 1.8 V. Every figure below names the run that
made it; the table of rows with their state is in the README.

## Ports (cells/bhapre.spice)

| port | dir | level | what |
|---|---|---|---|
| VDD, VSS | supply | 1.71 .. 1.89 V | the IP's supply (its power is the `power` row) |
| INP, INN | in | 0.9 V +- 0.3 V | analog input, 1.2 Vpp differential full scale |
| REFP, REFN | in | 1.2 V, 0.6 V | references from the bench (Vref = 0.6 V) |
| VCM | in | 0.9 V | input, reference and output common mode |
| CLK | in | CMOS, 50 % duty | slot clock: 20 MS/s (50 ns), also 26 MS/s |
| RSTN | in | CMOS | reset, low active: every bank open, CMFB charges preset, sequencer reset. After power-up hold it low for at least 2 us once VDD is within 1.71 .. 1.89 V and REFP, REFN and VCM are at their levels: the bias cell's VCMS takes about 1.8 us at ss_cold to come within 0.1 mV (note of benches/startup.sp; see Latency) |
| PCEN | in | CMOS | 1: pre-charged load; 0: load reset to VCM and ota_sum off. The sequencer registers PCEN at each slot boundary (the SEQCK rise inside the gap after the CLK rise; the startup bench changes it at the CLK fall). From the slot that registers it low, ota_sum keeps pre-charging for five slots; from the sixth it is powered down and the load is reset to VCM (slot S registers it low: samples up to S + 3 are pre-charged, sample S + 4 is the first on the reset load). ota_sum is powered again in the slot that registers PCEN high and drives the load from that slot, so the sample taken in the slot before is the first pre-charged again. While RSTN is low, ota_sum is powered if PCEN is high (logic/seq.sv) |
| OUTP, OUTN | out | 0.9 V +- 0.3 V | residue Vres = 2 Vin - D Vref at the end of each slot |
| S2P, S2N | in | 0.9 V | the MDAC2 banks' plates in their stage-2 slot (the bench ties them to VCM) |
| D1H, D1L | out | CMOS (bridge) | decision of the residue on OUTP/OUTN: D = +1 if D1H, -1 if not D1L, else 0 |

Latency: sample n is taken at the CLK rise that ends slot n, where slot 0 begins at the first
CLK rise after RSTN rises; its residue is on OUTP/OUTN at the end of slot n + 2, with its decision
on D1H/D1L through slot n + 2, and MDAC2 bank n mod 4 holds it through slot n + 3.

The residue and input-step figures of this datasheet and of the README are taken with the supply
and the bias settled before RSTN rises: the residue and technique benches start from the DC operating point
with VDD, REFP, REFN and VCM up, hold RSTN low for 2.5 slots, and count from sample 8 (residue
bench, RESIDUE_WARMUP of scripts/make_cases.py) and sample 6 (technique bench). With a shorter
reset the residues and ota_sum's pre-charge start later. The startup bench ramps VDD, REFP, REFN
and VCM from 0 over 50 ns and releases RSTN 3.5 slots (175 ns) after the ramp, while the bias is
still settling; its residues are within 1.2 mV of their settled error from sample 4 / 9 / 8 / 6
at tt / ss_cold / ss_hot / ff_hot (first_ok_slot, run I of the README), against the startup row's
limit of 8, missed at ss_cold (signoff/pending). No bench of the project starts from a power-up
with the 2 us reset of the RSTN row.

## Timing inside a slot (clkgen, from the CLK rise)

| signal | tt (ns) | what |
|---|---|---|
| GAPE | 0.28 .. 2.86 | sampling instants: X-side switches of the sampling banks, MDAC2 top plates |
| GAPL | 0.56 .. 2.95 | every other ending connection (VIN plates, MDAC2 bottom plates, sum bank) |
| GAPM | delay-line tap D10 .. 2.95 | the main OTA's feedback (MDAC1 X and Cf), after MDAC2's bottom plates |
| GAPD | 0.52 .. 3.87 | sum_bank's decision-dependent Cref switches (break-before-make) |
| STB | 0.81 rise | comparator strobe |
| ORST | GAPM's output + 6 stages .. ~2.3 | equalizes the main OTA's outputs, first-stage outputs and inputs (its Miller pairs are open then) |
| SEQCK | delay-line tap D12, rise | sequencer clock, after GAPM |
| CK / CKB | 1.29 .. 2.14 / low 0.95 .. 2.46 | SC CMFB refresh |

The figures are from clkgen's block bench at tt (block run, before GAPM was added and SEQCK
moved: GAPE, GAPL, GAPD, STB and CK/CKB kept their taps); GAPM, ORST and SEQCK were not timed
on their own since, only checked in order by the gate-order monitor of the residue and technique
benches. The decisions reach the sequencer 0.8 ns (DH) and 1.7 ns (DL) after the comparators
(docs/failures.md 28). Every switch gate is
G = EN and not GAP (cell drv), so connections open inside the gap and close when it ends.

## Changes from the original design

The technique is ported from the design of "A novel passive charge re-distribution technique for
switched capacitor residue circuits" (section IV, Tables II and III): 90 nm, 1.2 V, 100 / 133 MHz,
Cs = Cf = 0.75 pF, a 2.375 pF load, Cc = 0.5 pF, a two-stage folded-cascode Miller main OTA of
465 uA and a telescopic summing OTA of 432 uA.

| what | original | Bhapre | why |
|---|---|---|---|
| process, supply | 90 nm, 1.2 V | SKY130, 1.8 V (1.71 .. 1.89 V) | the kit of this project |
| rate | 100 MHz (133 MHz with the technique) | 20 MS/s (26 MS/s stretch row) | SKY130's slower devices and a 10-bit stage with 0.5 pF banks in a 1.8 V budget of 3 mW |
| Cs, Cf | 0.75 pF | 0.5 pF a side (cap_mim_m3_1) | kT/C of 91 uV at the input is enough for 57 dB at 10 bits with the noise budget of the plan |
| MDAC2 load | 2.375 pF | Cs2 + Cf2 = 1 pF a side | the next stage's banks at the same scale |
| pre-charge target | the residue estimate | 3.2 Vin - 1.8 D Vref (sum_bank 16:9:5) | the reference's eq. 3-4 with what the load shares its charge with counted: a = 1 + (Cf + Co)/Cl, b = Cf/Cl in SO = a Vres - b Vin; 2.5 Vin - 1.5 D Vref is the case Co = 0, Cl = 2 Cf; pre-charging to the residue itself leaves 80-90 mV at the code crossings because Cf's plate still holds Vin (design review R1; docs/failures.md 36) |
| main OTA | two-stage folded cascode, Cc 0.5 pF | PMOS-input (LVT) folded cascode + class-A NMOS second stage, RC Miller with Cc = 0.16 pF in four switched pairs (cells/miller_pair.spice), SC CMFB, first-stage CM loop | PMOS input at VCMX ~ 0.5 V so that the X switches are plain NMOS (design review R4); each Miller pair is pre-charged with its MDAC2 bank and connected as Cc while that bank is the load, so Cc does not start empty (design review R3) |
| summing OTA | telescopic | NMOS-input telescopic, SC CMFB, input CM from a replica (VCMS) | headroom at 1.71 V and ff_hot (design review R10) |
| switches | transmission gates | native NMOS (nfet_03v3_nvt) on mid-rail nodes, standard NMOS at VCMX | a standard-Vt gate does not conduct at mid-rail at ss_cold (design review R4) |
| comparators | Verilog-A | StrongARM with a threshold pair, on transistors | the over-range budget is shown on transistors |
| sequencing | - | SystemVerilog sequencer in ngspice (d_cosim, Icarus), 32 enables, each registered one slot ahead; synthesised to sky130_fd_sc_hd and timed at every corner (flow/seq) | the banks' rotations, decisions and PCEN handling in one synthesisable block whose enables settle inside the gap (design review R6, P4) |

## Power

Total VDD power at 20 MS/s over the residue bench's counted samples (its code-crossing
sequence; residue.power_mw, MDAC1 core extracted): 2.34 mW at tt (run I of the README; the row's
limit is 3 mW, set at typical). Run I recorded the power at tt only, so no figure is given here
for ss_cold, ss_hot and ff_hot on the extracted core. The split among the blocks was not measured
in the IP; the block benches gave about 1.03 mW for ota_main and 0.41 mW for ota_sum at tt
(earlier block runs, schematic).

The sequencer runs as ideal logic in the benches (d_cosim). Synthesised (84 cells of
sky130_fd_sc_hd, sized by OpenROAD), its power is 0.048 mW at tt (bench seq_timing: OpenSTA
report_power with the activity of the gate-level seq_tb run at 20 MS/s), not included in the
residue bench's power figure; its SEQCK-to-enable delay leaves 0.61 ns (tt) to 0.18 ns (ss_cold)
before the gaps end (the same bench, block runs and the final sign-off run).

## Plots

Not yet: the datasheet's curves and the drawn MDAC1 core come once the rows close.
