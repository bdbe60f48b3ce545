v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {low-Vt pair: a standard-Vt gate is off at mid-rail at ss, -40 C, 1.62 V} -300 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -170 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=en_b}
C {devices/iopin.sym} -300 -80 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
T {W=2 L=0.15: minimum length; the pair stays under 7.8 k from 0.4 to 1.4 V at ss, -40 C, 1.62 V} 60 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M2
W=4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
T {W=4 L=0.35: the shortest low-Vt PMOS; carries the upper half of the signal range} 60 140 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vdd}
