* ccpair_p: gm, gds, capacitances at 2.4 GHz and offset of the PMOS cross-coupled pair at the core's bias (kimcoil bench; post script kimcoil.measure.ccpair p)
* DUT: ccpair_p OUTP OUTN VDD (MA: drain OUTP, gate OUTN; MB: drain OUTN, gate OUTP; sources and body VDD,
* the ntap ring); node 0 is the bench's ground. Each port is held by a voltage source, dc at the bias and ac 0.
* Bias: the .params of build/benches/ccpair_bias.spice, which `python -m kimcoil.measure.ccpair bias` writes
* by kimcoil.measure.ccpair.bias (design/core_sizing.toml [pair_bias]; else the core sizing run's .op of the
* core at tt 1.2 V; else a placeholder): VDD at the corner's vdd, both outputs at vdd - ccpair_vsg_p, so
* Vsg = Vsd for MA and MB.
* Runs, each writing one binary raw file into the run's folder ($SIGNOFF_DIR), full precision:
*   .op                      ccpair_p_op.raw: vdc_<p> (V), idc_<p> = -i(V<p>), the current into the cell at
*                            port p (A; negative at the drains of a PMOS), p = outp outn vdd
*   .ac at 1 MHz and 2.4 GHz ccpair_p_lf_<d>.raw, ccpair_p_rf_<d>.raw, one point each, d = outp outn vdd:
*                            1 V ac at port d, the others at ac ground; y_<s>_<d> = -i(V<s>) = Y(s, d) (S), v(<s>)
* How gm and gds separate: Y(OUTP, OUTN) is the current into MA's drain per volt on its gate with the
* drain and source held (gm; positive for a PMOS too); Y(OUTP, OUTP) the same per volt on the drain with
* the gate held (gds). MB's gate on OUTP draws no dc current, so the real parts at 1 MHz are MA's alone.
* Prints no figure: `python -m kimcoil.measure.ccpair p` reads the seven files. signoff supplies the models,
* the temperature, the supply vdd, the mismatch sample and the extracted cell.
.include $ROOT/build/benches/ccpair_bias.spice
Xdut outp outn vdd ccpair_p
Voutp outp 0 dc {vdd-ccpair_vsg_p} ac 0
Voutn outn 0 dc {vdd-ccpair_vsg_p} ac 0
Vvdd vdd 0 dc {vdd} ac 0
.control
set num_threads=1
set filetype=binary
op
foreach p outp outn vdd
  let vdc_{$p} = v($p)
  let idc_{$p} = -i(v$p)
  settype notype vdc_{$p} idc_{$p}
end
setscale vdc_outp
write ccpair_p_op.raw vdc_outp vdc_outn vdc_vdd idc_outp idc_outn idc_vdd
foreach d outp outn vdd
  alter v$d acmag=1
  ac lin 1 1e6 1e6
  foreach t outp outn vdd
    let y_{$t}_{$d} = -i(v$t)
    settype admittance y_{$t}_{$d}
  end
  write ccpair_p_lf_{$d}.raw y_outp_{$d} y_outn_{$d} y_vdd_{$d} v(outp) v(outn) v(vdd)
  alter v$d acmag=0
end
foreach d outp outn vdd
  alter v$d acmag=1
  ac lin 1 2.4e9 2.4e9
  foreach t outp outn vdd
    let y_{$t}_{$d} = -i(v$t)
    settype admittance y_{$t}_{$d}
  end
  write ccpair_p_rf_{$d}.raw y_outp_{$d} y_outn_{$d} y_vdd_{$d} v(outp) v(outn) v(vdd)
  alter v$d acmag=0
end
.endc
.end
