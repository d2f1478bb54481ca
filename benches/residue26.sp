Bhapre residue26 bench: a code-crossing sequence through 50 ohm at 26 MS/s, from reset
* Case 1 of the specification: err_mv (mean removed), power_mw, err_held_mv, cm_mv; the figures
* come from the post script scripts/residue_post.py. The sequence is tests/cases/residue26_sequence.txt
* (its warm-up slots, then 24 counted samples; the include sets nslots).
.include $ROOT/cells/bhapre.spice
.model bhapre_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"] delay=0.1n
.param tslot=38.4615n
.include $ROOT/tests/cases/residue26_input.sp
.include $ROOT/benches/residue_common.inc
.end
