v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
default_schematic=ignore
}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 100 0 120 0 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=ele0 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=ele1 dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=bus dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=sel dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=oe dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=pd dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=iref dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ele0} -95 -56 0 0 0.2 0.2 {}
T {ele1} -95 -36 0 0 0.2 0.2 {}
T {bus} 95 -6 0 1 0.2 0.2 {}
T {sel} -95 -16 0 0 0.2 0.2 {}
T {oe} -95 4 0 0 0.2 0.2 {}
T {pd} -95 24 0 0 0.2 0.2 {}
T {iref} -95 44 0 0 0.2 0.2 {}
T {vdd} 4 -78 0 0 0.2 0.2 {}
T {vss} 4 66 0 0 0.2 0.2 {}
T {@symname} -45 -30 0 0 0.3 0.3 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
