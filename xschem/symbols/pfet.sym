v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* pfet.sym  ASAP7 p-channel FinFET with junction areas
* ------------------------------------------------------------------------------
}
G {}
K {type=pmos
format="@name @@d @@g @@s @@b @model l=@l nfin=@nfin asej=\{@nfin\\\\*9.2e-16\} adej=\{@nfin\\\\*9.2e-16\} psej=\{2\\\\*(@nfin\\\\*27e-9+34e-9)\} pdej=\{2\\\\*(@nfin\\\\*27e-9+34e-9)\}"
template="name=N1 model=pmos_lvt nfin=4 l=20n"
}
V {}
S {}
E {}
L 4 -20 0 -15 0 {}
L 4 -10 -15 -10 15 {}
L 4 -5 -20 -5 20 {}
L 4 -5 15 20 15 {}
L 4 20 15 20 30 {}
L 4 -5 -15 20 -15 {}
L 4 20 -30 20 -15 {}
L 4 -5 0 20 0 {}
B 5 17.5 27.5 22.5 32.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
A 4 -12.5 0 2.5 0 360 {}
P 4 4 13 0 5 -4 5 4 13 0 {fill=true}
T {@name} 25 -27.5 0 0 0.2 0.2 {}
T {@model} 25 -12.5 0 0 0.15 0.15 {}
T {nfin=@nfin l=@l} 25 7.5 0 0 0.15 0.15 {}
T {@#0:net_name} 25 32.5 0 0 0.15 0.15 {layer=15 hide=instance}
T {@#1:net_name} -25 -12.5 0 1 0.15 0.15 {layer=15 hide=instance}
T {@#2:net_name} 25 -42.5 0 0 0.15 0.15 {layer=15 hide=instance}
