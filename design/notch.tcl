# Sizes of the gyrator notch, hand-set for gm_unit from the early budget; bin/pumgy size will rewrite this file.
kit sky130A
supply 1.2

device nmos sky130_fd_pr__nfet_01v8_lvt
device pmos sky130_fd_pr__pfet_01v8_lvt

# w is the width of one finger in um, nf the number of fingers
cell gm_unit {
    inv1   {n {w 10 l 0.7 nf 16} p {w 20 l 0.7 nf 16}}
    inv2   {n {w 10 l 0.7 nf 16} p {w 20 l 0.7 nf 16}}
    inv3   {n {w 10 l 0.7 nf 8} p {w 20 l 0.7 nf 8}}
    inv4   {n {w 10 l 0.7 nf 8} p {w 20 l 0.7 nf 8}}
    inv5   {n {w 10 l 0.7 nf 8} p {w 20 l 0.7 nf 8}}
    inv6   {n {w 10 l 0.7 nf 8} p {w 20 l 0.7 nf 8}}
    header {p {w 10 l 0.35 nf 48}}
    footer {n {w 10 l 0.35 nf 48}}
}
