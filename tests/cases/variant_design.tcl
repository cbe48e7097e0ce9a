# Layout test design: narrow and short fingers, odd switch finger counts, unequal rows.
kit sky130A
supply 1.2
device nmos sky130_fd_pr__nfet_01v8_lvt
device pmos sky130_fd_pr__pfet_01v8_lvt
cell gm_unit {
    inv1   {n {w 2 l 0.35 nf 4} p {w 3 l 0.5 nf 6}}
    inv2   {n {w 2 l 0.35 nf 4} p {w 3 l 0.5 nf 6}}
    inv3   {n {w 0.42 l 1 nf 2} p {w 7.5 l 0.35 nf 2}}
    inv4   {n {w 5 l 0.45 nf 6} p {w 1 l 0.7 nf 10}}
    inv5   {n {w 5 l 0.45 nf 6} p {w 1 l 0.7 nf 10}}
    inv6   {n {w 0.42 l 1 nf 2} p {w 7.5 l 0.35 nf 2}}
    header {p {w 4 l 0.35 nf 5}}
    footer {n {w 1 l 0.5 nf 3}}
}
