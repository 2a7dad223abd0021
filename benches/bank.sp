* bank: the switched bank capbank4, each of the 16 codes' differential C and Q at 2.4 GHz (kimcoil bench; post script kimcoil.measure.bank)
* DUT: capbank4 TP TN B0 B1 B2 B3 VSS; VSS is node 0. Per bit k: TP -[2^k cap_cmim]- BPk -[NMOS, gate Bk]-
* BNk -[2^k cap_cmim]- TN, rppd from BPk and BNk to VSS (the switch's drain and source at 0 V dc, as in the tank).
* Gates: one dc source a bit, Bk at the supply {vdd} (switch on) or 0 V (off); code n = sum of 2^k over the
* bits on. TP and TN: dc 0 V (the MIM blocks dc; the kit's cmim_core has no voltage coefficient), ac 0 V.
* For each code (alter of the gate sources, then .op and two .ac runs of one point at 2.4 GHz):
*   run d = tp, tn sets port d's source to 1 V ac, the other port stays at ac ground.
* Writes, in the run's folder ($SIGNOFF_DIR), one binary raw file a run, full precision, bank_<n>_<d>.raw
* (n = 0 .. 15, d = tp tn), vectors:
*   y_<s>_<d> = -i(V<s>)    current into the cell at port s (tp, tn) with 1 V at d: Y(s, d), S
*   v(tp), v(tn)            the port voltages of the run (1 at d, 0 at the other), which the post script checks
*   vdc_b0 .. vdc_b3        the gates' dc voltages of the code (from its .op), V
*   vdc_sup                 the supply {vdd} (a source of its own), V
* Prints no figure: `python -m kimcoil.measure.bank` reads the 32 files, forms the differential admittance
* Y_d = (Y(tp,tp) - Y(tp,tn) - Y(tn,tp) + Y(tn,tn)) / 4 of each code (the bank across TP-TN driven in
* antiphase, for a small differential signal) and prints C = Im(Y_d)/w, Q = Im(Y_d)/Re(Y_d) and the DNL.
* signoff supplies the models, the temperature, the mismatch sample, {vdd} and the extracted cell.
Xdut tp tn b0 b1 b2 b3 0 capbank4
Vtp tp 0 dc 0 ac 0
Vtn tn 0 dc 0 ac 0
Vb0 b0 0 dc {vdd}
Vb1 b1 0 dc {vdd}
Vb2 b2 0 dc {vdd}
Vb3 b3 0 dc {vdd}
Vsup sup 0 dc {vdd}
.control
set num_threads=1
set filetype=binary
op
let vdd_v = v(sup)
set vddv = "$&vdd_v"
foreach k3 0 1
  foreach k2 0 1
    foreach k1 0 1
      foreach k0 0 1
        let code = 8*$k3 + 4*$k2 + 2*$k1 + $k0
        set cn = "$&code"
        let vg0 = $k0 * $vddv
        let vg1 = $k1 * $vddv
        let vg2 = $k2 * $vddv
        let vg3 = $k3 * $vddv
        alter vb0 dc=$&vg0
        alter vb1 dc=$&vg1
        alter vb2 dc=$&vg2
        alter vb3 dc=$&vg3
        op
        set opplot = $curplot
        foreach d tp tn
          alter v$d acmag=1
          ac lin 1 2.4g 2.4g
          let y_tp_{$d} = -i(vtp)
          let y_tn_{$d} = -i(vtn)
          settype admittance y_tp_{$d} y_tn_{$d}
          let vdc_b0 = {$opplot}.v(b0)
          let vdc_b1 = {$opplot}.v(b1)
          let vdc_b2 = {$opplot}.v(b2)
          let vdc_b3 = {$opplot}.v(b3)
          let vdc_sup = {$opplot}.v(sup)
          settype notype vdc_b0 vdc_b1 vdc_b2 vdc_b3 vdc_sup
          write bank_{$cn}_{$d}.raw y_tp_{$d} y_tn_{$d} v(tp) v(tn) vdc_b0 vdc_b1 vdc_b2 vdc_b3 vdc_sup
          alter v$d acmag=0
        end
      end
    end
  end
end
.endc
.end
