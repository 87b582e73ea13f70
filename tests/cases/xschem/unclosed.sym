v {xschem version=3.4.7 file_version=1.2
* ==========================================================================
* unclosed.sym  symbol whose property brace never closes
* ==========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
V {}
S {}
E {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
