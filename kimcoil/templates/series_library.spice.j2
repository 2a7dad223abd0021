* Series branch (Ls, Rs(f, T)) of every spiral of one configuration, kimcoil.netlist
* (architecture sec. 8, design review R1). The extracted netlist keeps the kit device line
*   XL1 p m sub inductor w=.. s=.. d=.. nr_r=..      XL1 LA LC LB B inductor3 w=.. s=.. d=.. nr_r=..
* (pins as the kit symbols order them); Cs, Cox, Csub and Rsub are plain C and R lines there.
* Each cell's elements are chosen by its (w, s, d, nr_r) as the kit deck reads them: w, s, d
* in metres within {{ tol_m }} m ({{ tol_um }} um), nr_r exactly.
{% for lib in libs %}
* {{ lib.device }}: {{ lib.cells|length }} cell(s)
{% for c in lib.cells -%}
*   sel {{ loop.index }}: {{ c.cell }}: w {{ c.w_um }} um, s {{ c.s_um }} um, d {{ c.d_um }} um, nr_r {{ c.nr_r }}; Ls {{ c.ls_nh }} nH, Rs {{ c.parts }}
{% endfor -%}
{% if lib.kind == "ladder" -%}
* Rs(f, T), kimcoil's form: per layer a DC resistor and R || L branches fitted to 2-D cross-section
* solves (kimcoil.xsection), plus the path's via cuts; plain R and L, valid in every analysis; tc1 on
* every R (ngspice's tnom 27 C). The series inductor is Ls less the branches' DC inductance.
* Res corner: from the kit's cornerRES section as loaded ({{ "rsh_rsil" }} 6.02 bcs, 7.0 typ, 7.98 wcs),
* each layer's R x its process-specification factor (kr_*); no cornerRES section, or another
* rsh_rsil, stops ngspice (1/0).
{% else -%}
* Rs(f, T): thesis eq. 2-12 with rho = rho27 (1 + tc1 (temper - 27)), delta = sqrt(rho / (pi f mu0)),
* f = hertz where > 0 (.ac, .sp), else ftran (.op, .tran); noisy=1 (noiseless by default, design review R5).
{% endif -%}
.subckt {{ lib.device }} {{ lib.pins }} w=0 s=0 d=0 nr_r=0
.param sel={{ lib.sel }}
* An unknown (w, s, d, nr_r) leaves sel = 0; each parameter below then evaluates 1/0, which
* ngspice evaluates only on that branch (lazily; probe here: a known tuple simulates, an unknown
* one stops ngspice with "Error on line N" at L1, "unknown parameter (inf)", and exit code 1).
* Never a default.
{% for p in lib.params -%}
.param {{ p }}
{% endfor -%}
{% if lib.kind == "ladder" -%}
{% for line in lib.series -%}
{{ line }}
{% endfor -%}
{% elif lib.centre_tap -%}
L1 LA n1 {ls_half}
R1 n1 LC {{ lib.r_half }}
R2 LC n2 {{ lib.r_half }}
L2 n2 LB {ls_half}
{% else -%}
L1 p n1 {ls}
R1 n1 m {{ lib.r_full }}
{% endif -%}
.ends {{ lib.device }}
{% endfor %}
