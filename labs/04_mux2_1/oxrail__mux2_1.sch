v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {oxrail__mux2_1: level-0 transmission-gate multiplexer x1, Y = S ? A1 : A0} -200 -300 0 0 0.4 0.4 {}
T {TG0 passes A0 when S=0 (nfet gate S_N, pfet gate S); TG1 passes A1 when S=1 (nfet gate S, pfet gate S_N)} -200 -270 0 0 0.25 0.25 {}
T {S_N is driven as the complement of S. PC and NC pass through (no device on them);} -200 -250 0 0 0.25 0.25 {}
T {VDD/VSS bias the n-well and substrate only} -200 -230 0 0 0.25 0.25 {}
N 20 -30 20 30 {lab=Y}
N 260 -30 260 30 {lab=Y}
N 20 0 260 0 {lab=Y}
N 20 -120 20 -90 {lab=A0}
N 20 90 20 120 {lab=A0}
N -120 -120 20 -120 {lab=A0}
N -120 120 20 120 {lab=A0}
N -120 -120 -120 120 {lab=A0}
N 260 -120 260 -90 {lab=A1}
N 260 90 260 120 {lab=A1}
N 260 -120 400 -120 {lab=A1}
N 260 120 400 120 {lab=A1}
N 400 -120 400 120 {lab=A1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -60 0 0 {name=M1
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2
W=0.65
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 -60 0 0 {name=M3
W=1.0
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
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M4
W=0.65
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
C {devices/lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 60 0 0 {name=l2 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=S_N}
C {devices/lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -60 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 60 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 400 0 2 0 {name=p2 lab=A1}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -200 -150 0 0 {name=p4 lab=S_N}
C {devices/opin.sym} 140 0 0 0 {name=p5 lab=Y}
C {devices/iopin.sym} -200 200 2 0 {name=p6 lab=PC}
C {devices/iopin.sym} -200 230 2 0 {name=p7 lab=NC}
C {devices/iopin.sym} -200 260 2 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -200 290 2 0 {name=p9 lab=VSS}
