* capbank4_array: nodal admittance at 2.4 GHz of the MIM array (kimcoil bench; post script kimcoil.measure.capbank)
* DUT: capbank4_array TP TN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VSS, the 4-bit differential cap_cmim array
* (two halves, 15 active units a half, bit k of 2^k units, dummies and substrate on VSS); VSS is node 0.
* Drive: one dc 0 source on each of the 10 other ports. Ten .ac runs, one point each at 2.4 GHz; run d
* sets port d's source to 1 V ac (alter acmag), every other port stays at ac ground.
* Writes, in the run's folder ($SIGNOFF_DIR), one binary raw file a run, capbank4_array_<d>.raw
* (d = tp tn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3), full precision, vectors:
*   y_<s>_<d> = -i(V<s>)   current into the cell at port s with 1 V at d: Y(s,d) in S
*   v(<s>)                  the port voltages of the run (1 at d, 0 elsewhere), which the post script checks
* Prints no figure: `python -m kimcoil.measure.capbank` reads the ten files and prints the bit and
* parasitic capacitances in fF. signoff supplies the models, the temperature and the extracted cell.
Xdut tp tn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3 0 capbank4_array
Vtp tp 0 dc 0 ac 0
Vtn tn 0 dc 0 ac 0
Vbp0 bp0 0 dc 0 ac 0
Vbp1 bp1 0 dc 0 ac 0
Vbp2 bp2 0 dc 0 ac 0
Vbp3 bp3 0 dc 0 ac 0
Vbn0 bn0 0 dc 0 ac 0
Vbn1 bn1 0 dc 0 ac 0
Vbn2 bn2 0 dc 0 ac 0
Vbn3 bn3 0 dc 0 ac 0
.control
set num_threads=1
set filetype=binary
foreach d tp tn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3
  alter v$d acmag=1
  ac lin 1 2.4g 2.4g
  foreach s tp tn bp0 bp1 bp2 bp3 bn0 bn1 bn2 bn3
    let y_{$s}_{$d} = -i(v$s)
    settype admittance y_{$s}_{$d}
  end
  write capbank4_array_{$d}.raw y_tp_{$d} y_tn_{$d} y_bp0_{$d} y_bp1_{$d} y_bp2_{$d} y_bp3_{$d} y_bn0_{$d} y_bn1_{$d} y_bn2_{$d} y_bn3_{$d} v(tp) v(tn) v(bp0) v(bp1) v(bp2) v(bp3) v(bn0) v(bn1) v(bn2) v(bn3)
  alter v$d acmag=0
end
.endc
.end
