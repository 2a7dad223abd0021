kimcoil/data: generated tables, committed with their generator.

| file | generator | holds |
|---|---|---|
| xsection.npz | `python -m kimcoil.tables kimcoil/data/xsection.npz` (`make tables`) | kimcoil.xsection solves of regular sides and lead pairs, Z_extra / R_dc' over w, s and f (kimcoil.tables' docstring); its head, stack, solver and grid hashes inside |
| shunt.npz | `python -m kimcoil.shunt_table kimcoil/data/shunt.npz` (`make tables`) | kimcoil.shunt's side and pair solves (C to ground per turn, coupling) over w, s, ground and cap corner, and the band's Z_sub over r_out, band share and tie gap (kimcoil.shunt_table's docstring); its head and hashes inside |

Do not edit by hand; kimcoil.model refuses a stale table. Edit no source the hashes read while
`make tables` runs: the solver's hash is taken from the source files at the end of the run.
