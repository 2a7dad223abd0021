* Stand-in for capbank4_array with one kit MIM unit a bit 0 (hand-written test input of
* tests/test_measure_capbank.py, the hand check): X1 and X2 are the kit's cap_cmim (the caller includes
* cornerCAP.lib section cap_typ) of w = capbank_unit_w, l = capbank_unit_l, two .params that the test
* sets to the unit of design/capbank4_array.toml; bits 1 to 3 and the parasitics are ideal capacitors,
* so that every bit is above zero.
.subckt capbank4_array TP TN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VSS
X1 TP BP0 cap_cmim w={capbank_unit_w} l={capbank_unit_l}
X2 TN BN0 cap_cmim w={capbank_unit_w} l={capbank_unit_l}
CP1 TP BP1 436f
CP2 TP BP2 872f
CP3 TP BP3 1744f
CN1 TN BN1 436f
CN2 TN BN2 872f
CN3 TN BN3 1744f
CVTP TP VSS 40f
CVTN TN VSS 40f
CVBP0 BP0 VSS 2f
CVBN0 BN0 VSS 2f
.ends capbank4_array
