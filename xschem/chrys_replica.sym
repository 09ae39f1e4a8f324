v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -48 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -28 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=out}
L 4 80 -40 60 -40 {}
T {OUTP} 55 -48 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=out}
L 4 80 -20 60 -20 {}
T {OUTN} 55 -28 0 1 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN dir=in}
L 4 -80 20 -60 20 {}
T {VBN} -55 12 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VBP dir=in}
L 4 -80 40 -60 40 {}
T {VBP} -55 32 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VDD dir=inout}
L 4 80 20 60 20 {}
T {VDD} 55 12 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout}
L 4 80 40 60 40 {}
T {VSS} 55 32 0 1 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=TAIL dir=out}
L 4 0 80 0 60 {}
T {TAIL} 5 48 0 0 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
