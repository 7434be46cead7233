v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* res.sym  ideal resistor scaled by res_scale
* ------------------------------------------------------------------------------
}
G {}
K {type=resistor
format="@name @@p @@m \{@value\\\\*res_scale\}"
template="name=R1 value=1k"
verilog_ignore=true
vhdl_ignore=true
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 -20 7.5 -17.5 {}
L 4 -7.5 -12.5 7.5 -17.5 {}
L 4 -7.5 -12.5 7.5 -7.5 {}
L 4 -7.5 -2.5 7.5 -7.5 {}
L 4 -7.5 -2.5 7.5 2.5 {}
L 4 -7.5 7.5 7.5 2.5 {}
L 4 -7.5 7.5 7.5 12.5 {}
L 4 -7.5 17.5 7.5 12.5 {}
L 4 -7.5 17.5 0 20 {}
L 4 0 20 0 30 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=p dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=m dir=inout}
T {@name} 15 -18.75 0 0 0.2 0.2 {}
T {@value} 15 -3.75 0 0 0.2 0.2 {}
T {@#0:net_name} 10 -28.75 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} 10 20 0 0 0.15 0.15 {layer=15 hide=instance}
