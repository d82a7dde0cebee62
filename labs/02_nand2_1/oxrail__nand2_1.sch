v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {oxrail__nand2_1: Bennett-clocked NAND2 x1} -180 -260 0 0 0.4 0.4 {}
T {pull-ups from PC in parallel, pull-downs to NC in series (A next to Y, B next to NC);} -180 -230 0 0 0.25 0.25 {}
T {VDD/VSS bias the n-well and substrate only} -180 -210 0 0 0.25 0.25 {}
N -100 -80 -20 -80 {lab=A}
N -100 60 -20 60 {lab=A}
N -100 -80 -100 60 {lab=A}
N 160 -80 240 -80 {lab=B}
N 60 160 240 160 {lab=B}
N 240 -80 240 160 {lab=B}
N 20 -160 20 -110 {lab=PC}
N 20 -140 120 -140 {lab=PC}
N 120 -140 120 -110 {lab=PC}
N 20 -50 20 30 {lab=Y}
N 120 -50 120 0 {lab=Y}
N 20 0 180 0 {lab=Y}
N 20 90 20 130 {lab=n1}
N 20 190 20 220 {lab=NC}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -80 0 0 {name=M1
W=1.15
L=0.15
nf=1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 140 -80 0 1 {name=M2
W=1.15
L=0.15
nf=1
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
W=0.75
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
C {sky130_fd_pr/nfet_01v8.sym} 40 160 0 1 {name=M4
W=0.75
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
C {devices/lab_pin.sym} 20 -80 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -80 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 240 40 2 0 {name=p2 lab=B}
C {devices/opin.sym} 180 0 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 20 -160 3 0 {name=p4 lab=PC}
C {devices/iopin.sym} 20 220 1 0 {name=p5 lab=NC}
C {devices/iopin.sym} -180 -160 2 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -180 220 2 0 {name=p7 lab=VSS}
