v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* garbled.sym  pin box with a coordinate that is not a number
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 half 2.5 {name=Z dir=out}
