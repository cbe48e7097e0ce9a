# Known design with a supply of 0 V, which is not a positive number of volts.
kit sky130A
supply 0

device nmos sky130_fd_pr__nfet_01v8_lvt
device pmos sky130_fd_pr__pfet_01v8_lvt

cell gm_unit {
    inv1   {n {w 1.5 l 0.5 nf 4} p {w 3 l 0.5 nf 6}}
    inv2   {n {w 1.25 l 0.6 nf 2} p {w 2.5 l 0.6 nf 4}}
    inv3   {n {w 0.42 l 0.35 nf 2} p {w 0.75 l 0.8 nf 2}}
    inv6   {n {w 0.7 l 0.9 nf 4} p {w 1.1 l 1.0 nf 2}}
    inv4   {n {w 2 l 0.35 nf 8} p {w 4 l 0.4 nf 10}}
    inv5   {n {w 2.2 l 0.45 nf 6} p {w 4.4 l 0.55 nf 2}}
    header {p {w 5 l 0.35 nf 7}}
    footer {n {w 3.3 l 0.36 nf 3}}
}
