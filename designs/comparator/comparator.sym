v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include comparator.spice"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=refp dir=in}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=refn dir=in}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vcm dir=in}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=clk1 dir=in}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=clk1a dir=in}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=clk2 dir=in}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=clkl dir=in}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=q dir=out}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=qb dir=out}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 120 0 100 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {inp} -75 -86 0 0 0.2 0.2 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
T {refp} -75 -46 0 0 0.2 0.2 {}
T {refn} -75 -26 0 0 0.2 0.2 {}
T {vcm} -75 -6 0 0 0.2 0.2 {}
T {clk1} -75 14 0 0 0.2 0.2 {}
T {clk1a} -75 34 0 0 0.2 0.2 {}
T {clk2} -75 54 0 0 0.2 0.2 {}
T {clkl} -75 74 0 0 0.2 0.2 {}
T {q} 75 -16 0 1 0.2 0.2 {}
T {qb} 75 4 0 1 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 125 0 0 0.2 0.2 {}
T {@symname} -75 -125 0 0 0.3 0.3 {}
T {@name} -75 105 0 0 0.2 0.2 {}
