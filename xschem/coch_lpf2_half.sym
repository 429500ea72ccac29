v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 -80 230 80 230 {}
L 4 -80 -10 -80 230 {}
L 4 80 -10 80 230 {}
B 5 97.5 7.5 102.5 12.5 {name=vdda dir=inout}
L 4 80 10 100 10 {}
T {@#0:pinname} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 4 80 30 100 30 {}
T {@#1:pinname} 75 24 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
L 4 -100 10 -80 10 {}
T {@#2:pinname} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vrp dir=in}
L 4 -100 30 -80 30 {}
T {@#3:pinname} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vq dir=in}
L 4 -100 50 -80 50 {}
T {@#4:pinname} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=act dir=in}
L 4 -100 70 -80 70 {}
T {@#5:pinname} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pre dir=in}
L 4 -100 90 -80 90 {}
T {@#6:pinname} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=pre_b dir=in}
L 4 -100 110 -80 110 {}
T {@#7:pinname} -75 104 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=g dir=out}
L 4 80 50 100 50 {}
T {@#8:pinname} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=s dir=inout}
L 4 80 70 100 70 {}
T {@#9:pinname} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=k dir=inout}
L 4 80 90 100 90 {}
T {@#10:pinname} 75 84 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.25 0.25 {}
T {@name} -40 -50 0 0 0.25 0.25 {}
