* Stand-in for capbank4_array (hand-written test input of tests/test_measure_capbank.py): ideal capacitors
* of known values between the ports and to VSS, no layout. Every bit has its own value, so a bit read at
* another bit's port, or a half read as the other, is off by more than 0.1 %; parasitics to VSS all differ;
* couplings between ports that are no bit (TP-TN, BP0-BP1, BP3-BN3, TP-BN0) keep C(port, VSS) apart from
* the diagonal of Y less the bit. The test reads the values from the element lines below.
.subckt capbank4_array TP TN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VSS
* bits: P half 218, 436, 872, 1744 fF; N half 221, 441, 880, 1760 fF
CP0 TP BP0 218f
CP1 TP BP1 436f
CP2 TP BP2 872f
CP3 TP BP3 1744f
CN0 TN BN0 221f
CN1 TN BN1 441f
CN2 TN BN2 880f
CN3 TN BN3 1760f
* parasitics to VSS
CVTP TP VSS 41.0f
CVTN TN VSS 37.5f
CVBP0 BP0 VSS 2.1f
CVBP1 BP1 VSS 3.7f
CVBP2 BP2 VSS 6.4f
CVBP3 BP3 VSS 11.9f
CVBN0 BN0 VSS 2.3f
CVBN1 BN1 VSS 3.9f
CVBN2 BN2 VSS 6.8f
CVBN3 BN3 VSS 12.6f
* couplings between ports that are no bit
CXTT TP TN 1.3f
CXB01 BP0 BP1 0.45f
CXB33 BP3 BN3 0.8f
CXTB TP BN0 0.6f
.ends capbank4_array
