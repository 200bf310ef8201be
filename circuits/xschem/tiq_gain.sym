v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tiq_gain"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vrail dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=t dir=out}
B 5 77.5 17.5 82.5 22.5 {name=tb dir=out}
T {@name} -55 -35 0 0 0.2 0.2 {}
T {tiq_gain} -55 -10 0 0 0.2 0.2 {}
T {in} -55 5 0 0 0.15 0.15 {}
T {t} 50 -25 0 1 0.15 0.15 {}
T {tb} 50 15 0 1 0.15 0.15 {}
