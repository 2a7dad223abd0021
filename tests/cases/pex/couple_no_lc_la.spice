* spiral_sym_couple, extracted by Magic
* test input of tests/test_pex.py: a couple copy's netlist without C from LC to LA (refused: the tap's C incomplete)
.subckt spiral_sym_couple LA LC LB VSS
Cw0 LA LB 1.36068e-14
Cw2 LA VSS 4.43761e-14
Cw3 LB LC 2.56206e-14
Cw4 LB VSS 5.27744e-14
Cw5 LC VSS 3.3636e-14
.ends spiral_sym_couple
