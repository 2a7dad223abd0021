* {{ title }}
* The VCO bank's slices at one corner, schematic level (architecture secs. 7 and 9); written by
* kimcoil.docs.bank_sizing from kimcoil/templates/bank_sizing.sp.j2 and design/capbank4.toml.
* Not a sign-off. Corner {{ corner }}: cornerMOSlv.lib mos_{{ mos }}, cornerCAP.lib cap_{{ cap }},
* cornerRES.lib res_{{ res }}, {{ temp }} C.
* Each slice: TP -[n cap_cmim]- BP -[n unit switches]- BN -[n cap_cmim]- TN, rppd from BP and from
* BN to VSS (the bottom-plate bias; bulk terminal on VSS), the array's bottom-plate wiring to VSS
* from BP and BN. Each slice has its own TP, TN driven +-0.5 V ac (1 V differential), so
* Y_diff = -i(VP) and the slices, in parallel in the bank, add. Gates: VDD (on) or VSS (off).
.lib cornerMOSlv.lib mos_{{ mos }}
.lib cornerCAP.lib cap_{{ cap }}
.lib cornerRES.lib res_{{ res }}
.temp {{ temp }}
.option gmin=1e-15
VDD vdd 0 {{ vdd }}
{% for s in slices %}
* {{ s.name }}: {{ s.what }}
VP_{{ s.name }} tp_{{ s.name }} 0 dc 0 ac 0.5
VN_{{ s.name }} tn_{{ s.name }} 0 dc 0 ac 0.5 180
XCP_{{ s.name }} tp_{{ s.name }} bp_{{ s.name }} cap_cmim w={{ side }}u l={{ side }}u m={{ s.n }}
XCN_{{ s.name }} tn_{{ s.name }} bn_{{ s.name }} cap_cmim w={{ side }}u l={{ side }}u m={{ s.n }}
{% if s.fixed -%}
* fixed: the bottom plates joined across the halves (no switch), one bias resistor to VSS
XRF_{{ s.name }} bp_{{ s.name }} 0 0 rppd w={{ s.r.w }}u l={{ s.r.l }}u b={{ s.r.b }} m=1
RJ_{{ s.name }} bp_{{ s.name }} bn_{{ s.name }} 1e-3
{% else -%}
XS_{{ s.name }} bp_{{ s.name }} {{ "vdd" if s.on else "0" }} bn_{{ s.name }} 0 sg13_lv_nmos w={{ s.sw_w }}u l={{ sw_l }}u ng={{ s.sw_ng }} m={{ s.n }}
{% if s.r -%}
XRP_{{ s.name }} bp_{{ s.name }} 0 0 rppd w={{ s.r.w }}u l={{ s.r.l }}u b={{ s.r.b }} m={{ s.r.m }}
XRN_{{ s.name }} bn_{{ s.name }} 0 0 rppd w={{ s.r.w }}u l={{ s.r.l }}u b={{ s.r.b }} m={{ s.r.m }}
{% else -%}
* no bias resistor: an ideal 1 H holds the nodes at VSS at DC and is lossless, -j 6.6e-11 S, at the .ac point
LP_{{ s.name }} bp_{{ s.name }} 0 1
LN_{{ s.name }} bn_{{ s.name }} 0 1
{% endif -%}
CWP_{{ s.name }} bp_{{ s.name }} 0 {{ s.c_wire_ff }}f
CWN_{{ s.name }} bn_{{ s.name }} 0 {{ s.c_wire_ff }}f
{% endif -%}
{% endfor %}
* each bit's bias resistor alone at 1 V DC: R_k = 1 / -i(VR_k)
{% for r in res_probes -%}
VR_{{ r.name }} r_{{ r.name }} 0 dc 1
XR_{{ r.name }} r_{{ r.name }} 0 0 rppd w={{ r.w }}u l={{ r.l }}u b={{ r.b }} m={{ r.m }}
{% endfor %}
.control
set wr_singlescale
op
{% for s in slices if not s.fixed -%}
{% for v in op_vars -%}
print @n.xs_{{ s.name }}.nsg13_lv_nmos[{{ v }}]
{% endfor -%}
{% endfor -%}
{% for r in res_probes -%}
print i(vr_{{ r.name }})
{% endfor -%}
ac lin 1 {{ f_hz }} {{ f_hz }}
{% for s in slices -%}
let y_{{ s.name }} = -i(vp_{{ s.name }})
print real(y_{{ s.name }}) imag(y_{{ s.name }})
{% endfor -%}
.endc
.end
