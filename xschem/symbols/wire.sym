v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* wire.sym  wire-load capacitor from one net to vss
* ------------------------------------------------------------------------------
}
G {}
K {type=capacitor
format="@name @@p vss \{@value\\\\*cap_scale\}"
template="name=Cw1 value=0.15f"
verilog_ignore=true
vhdl_ignore=true
}
V {}
S {}
E {}
L 4 0 0 0 10 {}
L 4 -5 10 5 10 {}
L 4 -5 13 5 13 {}
L 4 0 13 0 18 {}
L 4 -4 18 4 18 {}
L 4 -2 20 2 20 {}
B 5 -2.5 -2.5 2.5 2.5 {name=p dir=inout}
T {@name @value} 7.5 7.5 0 0 0.15 0.15 {}
