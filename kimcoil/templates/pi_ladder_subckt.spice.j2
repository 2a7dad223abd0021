* {{ name }}: pi model of {{ cell }}, kimcoil.netlist (thesis ch. 2; architecture sec. 6); res {{ res }}, cap {{ cap }}
* Ls {{ ls_nh }} nH (DC), Cs {{ cs_ff }} fF; per port Cox {{ cox_ff }} fF, Csub {{ csub_ff }} fF, Rsub {{ rsub_ohm }} ohm{{ " (over its ground shield)" if shield else "" }}
* Rs(f, T), kimcoil's form: R-L ladders fitted to 2-D cross-section solves (kimcoil.xsection), vias: {{ ladders }}
*   plain R and L elements (valid in .op, .tran, .ac, .sp and .noise); tc1 on every R, ngspice's tnom 27 C;
*   the series inductor is Ls less the ladders' DC inductance, so L(DC) = Ls
{% if centre_tap -%}
* pins as the kit symbol inductor3: LA LC LB B; series branch split in two equal halves at LC
*   (exact for differential drive, kimcoil's own approximation for common mode)
.subckt {{ name }} LA LC LB B
{% for line in series -%}
{{ line }}
{% endfor -%}
CS LA LB {{ cs }}
COX1 LA i1 {{ cox }}
CSUB1 i1 B {{ csub }}
RSUB1 i1 B {{ rsub }}
COX2 LB i2 {{ cox }}
CSUB2 i2 B {{ csub }}
RSUB2 i2 B {{ rsub }}
.ends {{ name }}
{% else -%}
* pins as the kit symbol inductor: p m sub
.subckt {{ name }} p m sub
{% for line in series -%}
{{ line }}
{% endfor -%}
CS p m {{ cs }}
COX1 p i1 {{ cox }}
CSUB1 i1 sub {{ csub }}
RSUB1 i1 sub {{ rsub }}
COX2 m i2 {{ cox }}
CSUB2 i2 sub {{ csub }}
RSUB2 i2 sub {{ rsub }}
.ends {{ name }}
{% endif -%}
