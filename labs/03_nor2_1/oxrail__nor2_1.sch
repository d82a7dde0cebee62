v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {oxrail__nor2_1: Bennett-clocked NOR2 x1} -200 -290 0 0 0.4 0.4 {}
T {series pull-up from PC (A next to PC, B next to Y), parallel pull-down to NC; VDD/VSS bias the n-well and substrate only} -200 -260 0 0 0.25 0.25 {}
N -120 -140 -20 -140 {lab=A}
N -120 60 -20 60 {lab=A}
N -120 -140 -120 60 {lab=A}
N -70 -60 -20 -60 {lab=B}
N 20 -200 20 -170 {lab=PC}
N 20 -110 20 -90 {lab=net1}
N 20 -30 20 30 {lab=Y}
N 20 0 220 0 {lab=Y}
N 140 0 140 30 {lab=Y}
N 20 90 20 120 {lab=NC}
N 140 90 140 120 {lab=NC}
N 20 120 140 120 {lab=NC}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -140 0 0 {name=M1
W=1.3
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M2
W=1.3
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3
W=0.85
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M4
W=0.85
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -140 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 60 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 60 0 0 {name=l5 sig_type=std_logic lab=B}
C {devices/ipin.sym} -120 -40 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -70 -60 0 0 {name=p2 lab=B}
C {devices/opin.sym} 220 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 20 -200 3 0 {name=p4 lab=PC}
C {devices/iopin.sym} 80 120 1 0 {name=p5 lab=NC}
C {devices/iopin.sym} -200 -200 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -200 150 2 0 {name=p7 lab=VSS}
