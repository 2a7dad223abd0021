* {{ title }}
* Complementary cross-coupled LC VCO core, schematic run of the core sizing (architecture sec. 9,
* "Sizing order"); written by kimcoil.docs.core_sizing from kimcoil/templates/core_sizing.sp.j2 and
* design/core_sizing.toml. Not a sign-off: the rows bind on the extracted core.
* Corner {{ corner }}: cornerMOSlv.lib mos_{{ mos }}, {{ temp }} C; tank spiral spiral_tank's pi at res {{ res }}, cap {{ cap }}
* (kimcoil.model.pi_elements, kimcoil.netlist.pi_subckt); bank stand-in: an ideal differential C of
* {{ c_ideal_pf }} pF (the band plan's figure x{{ c_scale }} for cap {{ cap }}); each output loaded by {{ c_load_ff }} fF to VSS.
* VDD {{ vdd }} V; {% if topology == "nmos_tail" %}IREF {{ iref_ua }} uA, an ideal source from VDD into the block's IREF pin (the bench's).{% elif topology == "pmos_tail" %}IREF {{ iref_ua }} uA, an ideal sink from the block's IREF pin to VSS (the bench's).{% else %}no IREF: the block has no bias pin.{% endif %}
.lib cornerMOSlv.lib mos_{{ mos }}
.temp {{ temp }}
.include spiral_tank_pi.spice

* the block ({{ topology }}): ports VDD VSS OUTP OUTN{% if bias %} IREF{% endif %}
.subckt vco_core VDD VSS OUTP OUTN{% if bias %} IREF{% endif %}
{% if topology == "nmos_tail" -%}
* NMOS tail at the NMOS pair's sources, mirrored from a diode-connected NMOS fed by IREF
XMP1 OUTP OUTN VDD VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMP2 OUTN OUTP VDD VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMN1 OUTP OUTN TAIL VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
XMN2 OUTN OUTP TAIL VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
XMT TAIL IREF VSS VSS sg13_lv_nmos w={{ t.w }} l={{ t.l }} ng={{ t.ng }} m=1
XMB IREF IREF VSS VSS sg13_lv_nmos w={{ b.w }} l={{ b.l }} ng={{ b.ng }} m=1
{% elif topology == "pmos_tail" -%}
* tail at the top: PMOS source from VDD to the PMOS pair's sources (TAIL), mirrored from a
* diode-connected PMOS whose drain IREF sinks; NMOS pair's sources at VSS; PMOS bulk at VDD
XMP1 OUTP OUTN TAIL VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMP2 OUTN OUTP TAIL VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMN1 OUTP OUTN VSS VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
XMN2 OUTN OUTP VSS VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
XMT TAIL IREF VDD VDD sg13_lv_pmos w={{ pt.w }} l={{ pt.l }} ng={{ pt.ng }} m=1
XMB IREF IREF VDD VDD sg13_lv_pmos w={{ pb.w }} l={{ pb.l }} ng={{ pb.ng }} m=1
{% elif topology == "res_tail" -%}
* resistor tail: an IDEAL resistor (no corner, no temperature coefficient) from the NMOS pair's
* sources to VSS; a schematic study only, no kit resistor; no IREF
XMP1 OUTP OUTN VDD VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMP2 OUTN OUTP VDD VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMN1 OUTP OUTN TAIL VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
XMN2 OUTN OUTP TAIL VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
RT TAIL VSS {{ r_tail }}
{% elif topology == "no_tail" -%}
* no tail: PMOS pair's sources at VDD, NMOS pair's at VSS; no IREF
XMP1 OUTP OUTN VDD VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMP2 OUTN OUTP VDD VDD sg13_lv_pmos w={{ p.w }} l={{ p.l }} ng={{ p.ng }} m=1
XMN1 OUTP OUTN VSS VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
XMN2 OUTN OUTP VSS VSS sg13_lv_nmos w={{ n.w }} l={{ n.l }} ng={{ n.ng }} m=1
{% endif -%}
.ends vco_core

{% if mode == "tran" -%}
* start-up: supply and IREF ramp from 0 in {{ t_ramp_ns }} ns; a differential kick of {{ kick_uv }} uV across the
* tank: a current pulse OUTN -> OUTP of charge {{ kick_uv }} uV x C_ideal (a trapezoid of {{ kick_edge_ps }} ps
* edges and a {{ kick_flat_ps }} ps top) from {{ t_kick_ns }} ns
VDD vdd 0 PWL(0 0 {{ t_ramp_ns }}n {{ vdd }})
{% if topology == "nmos_tail" %}IREF vdd iref PWL(0 0 {{ t_ramp_ns }}n {{ iref_ua }}u)
{% elif topology == "pmos_tail" %}IREF iref 0 PWL(0 0 {{ t_ramp_ns }}n {{ iref_ua }}u)
{% endif -%}
{% else -%}
* bias point and the core's differential admittance, tank removed: VDP, VDN hold OUTP and OUTN at
* the node CM (the inductor's DC short) and drive +-0.5 V ac between them
VDD vdd 0 {{ vdd }}
{% if topology == "nmos_tail" %}IREF vdd iref {{ iref_ua }}u
{% elif topology == "pmos_tail" %}IREF iref 0 {{ iref_ua }}u
{% endif -%}
{% endif -%}
XC vdd 0 outp outn{% if bias %} iref{% endif %} vco_core
CLP outp 0 {{ c_load_ff }}f
CLN outn 0 {{ c_load_ff }}f
{% if mode == "tran" -%}
XL outp outn 0 spiral_tank_pi
CT outp outn {{ c_ideal_pf }}p
IKICK outn outp PULSE(0 {{ kick_a }} {{ t_kick_ns }}n {{ kick_edge_ps }}p {{ kick_edge_ps }}p {{ kick_flat_ps }}p 1)
.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(outp) v(outn){% if tail %} v(xc.tail){% endif %} i(vdd)
.control
set num_threads=1
set filetype=binary
tran {{ tstep_ps }}p {{ tstop_ns }}n 0 {{ tstep_ps }}p
write tran.raw v(outp) v(outn){% if tail %} v(xc.tail){% endif %} i(vdd)
.endc
{% else -%}
VDP outp cm dc 0 ac 0.5
VDN outn cm dc 0 ac 0.5 180
.control
set num_threads=1
set filetype=binary
op
print v(outp){% if tail %} v(xc.tail){% endif %}{% if bias %} v(iref){% endif %} i(vdd)
{% if topology == "nmos_tail" %}print @n.xc.xmt.nsg13_lv_nmos[vds] @n.xc.xmt.nsg13_lv_nmos[vdss] @n.xc.xmt.nsg13_lv_nmos[ids]
{% elif topology == "pmos_tail" %}print @n.xc.xmt.nsg13_lv_pmos[vds] @n.xc.xmt.nsg13_lv_pmos[vdss] @n.xc.xmt.nsg13_lv_pmos[ids]
{% endif -%}
print @n.xc.xmn1.nsg13_lv_nmos[gm] @n.xc.xmp1.nsg13_lv_pmos[gm] @n.xc.xmn1.nsg13_lv_nmos[vgs] @n.xc.xmp1.nsg13_lv_pmos[vgs]
ac lin {{ ac_points }} {{ ac_f1_ghz }}g {{ ac_f2_ghz }}g
let yd = -(i(vdp) - i(vdn)) / 2
write ac.raw yd
.endc
{% endif -%}
.end
