* sym: one-port .ac of the extracted tank spiral spiral_tank, the VCO's tank (kimcoil bench, signoff/spirals.toml)
* Drive: 1 V ac at LA; LB and VSS grounded (spiral_tank LA LB VSS: the symmetric spiral without a centre
* tap, kit inductor p m sub, chosen in doc/reports/optimiser.rst sec. 6.1). Y11 = -i(Vla).
* Sweep: 100 points a decade, 0.1 to 100 GHz (the first resonance is inside), and the one point 2.4 GHz.
* Writes sym_sweep.raw and sym_2g4.raw (binary, vector y11) in the run's folder; the post script
* `python -m kimcoil.measure.spiral sym` prints srf_ghz (first Im(Y11) crossing from - to +) and
* q_2g4 (-Im(Y11)/Re(Y11) at 2.4 GHz). signoff supplies the temperature, the series library and
* the extracted cell.
Xdut la 0 0 spiral_tank
Vla la 0 dc 0 ac 1
.control
set num_threads=1
set filetype=binary
ac dec 100 0.1g 100g
let y11 = -i(vla)
settype admittance y11
write sym_sweep.raw y11
ac lin 1 2.4g 2.4g
let y11 = -i(vla)
settype admittance y11
write sym_2g4.raw y11
.endc
.end
