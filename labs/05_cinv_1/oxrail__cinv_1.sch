v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {oxrail__cinv_1: Bennett-clocked conditional inverter x1, Y = A ^ C (double height)} -340 -420 0 0 0.4 0.4 {}
T {level 1 (PC1/NC1, lower row): inverters A -> AN and C -> CN} -340 -380 0 0 0.25 0.25 {}
T {level 2 (PC2/NC2, upper row): inverters AN -> AP (= A) and A -> AM (= !A), and a TG mux Y = C ? AM : AP} -340 -355 0 0 0.25 0.25 {}
T {the TG to AP passes when C = 0 (nfet gate CN, pfet gate C), the TG to AM when C = 1 (nfet gate C, pfet gate CN)} -340 -330 0 0 0.25 0.25 {}
T {VDD/VSS bias the n-well and substrate only; CN is the control node} -340 -305 0 0 0.25 0.25 {}
N -60 -180 -20 -180 {lab=A}
N 20 -230 20 -210 {lab=PC1}
N 20 -150 20 -130 {lab=AN}
N -60 -60 -20 -60 {lab=A}
N 20 -110 20 -90 {lab=AN}
N 20 -30 20 -10 {lab=NC1}
N 140 -180 180 -180 {lab=C}
N 220 -230 220 -210 {lab=PC1}
N 220 -150 220 -130 {lab=CN}
N 140 -60 180 -60 {lab=C}
N 220 -110 220 -90 {lab=CN}
N 220 -30 220 -10 {lab=NC1}
N 440 -180 480 -180 {lab=AN}
N 520 -230 520 -210 {lab=PC2}
N 520 -150 520 -130 {lab=AP}
N 440 -60 480 -60 {lab=AN}
N 520 -110 520 -90 {lab=AP}
N 520 -30 520 -10 {lab=NC2}
N 640 -180 680 -180 {lab=A}
N 720 -230 720 -210 {lab=PC2}
N 720 -150 720 -130 {lab=AM}
N 640 -60 680 -60 {lab=A}
N 720 -110 720 -90 {lab=AM}
N 720 -30 720 -10 {lab=NC2}
N 440 120 480 120 {lab=C}
N 520 70 520 90 {lab=AP}
N 520 150 520 170 {lab=Y}
N 440 240 480 240 {lab=CN}
N 520 190 520 210 {lab=Y}
N 520 270 520 290 {lab=AP}
N 640 120 680 120 {lab=CN}
N 720 70 720 90 {lab=AM}
N 720 150 720 170 {lab=Y}
N 640 240 680 240 {lab=C}
N 720 190 720 210 {lab=Y}
N 720 270 720 290 {lab=AM}
N -160 -100 -120 -100 {lab=A}
N -160 -40 -120 -40 {lab=C}
N 860 180 900 180 {lab=Y}
N -320 -240 -280 -240 {lab=PC1}
N -320 -200 -280 -200 {lab=NC1}
N -320 -160 -280 -160 {lab=PC2}
N -320 -120 -280 -120 {lab=NC2}
N -320 -80 -280 -80 {lab=VDD}
N -320 -40 -280 -40 {lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -180 0 0 {name=M1
W=1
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
C {devices/lab_pin.sym} -60 -180 0 0 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -230 2 0 {name=l2 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l3 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 -180 2 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -60 0 0 {name=M2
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
C {devices/lab_pin.sym} -60 -60 0 0 {name=l5 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 -110 2 0 {name=l6 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 20 -10 2 0 {name=l7 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 20 -60 2 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -180 0 0 {name=M3
W=1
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
C {devices/lab_pin.sym} 140 -180 0 0 {name=l9 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 -230 2 0 {name=l10 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l11 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 220 -180 2 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M4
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
C {devices/lab_pin.sym} 140 -60 0 0 {name=l13 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 220 -110 2 0 {name=l14 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 220 -10 2 0 {name=l15 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} 220 -60 2 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -180 0 0 {name=M5
W=1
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
C {devices/lab_pin.sym} 440 -180 0 0 {name=l17 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 520 -230 2 0 {name=l18 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} 520 -130 2 0 {name=l19 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 520 -180 2 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 0 {name=M6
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
C {devices/lab_pin.sym} 440 -60 0 0 {name=l21 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 520 -110 2 0 {name=l22 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 520 -10 2 0 {name=l23 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 520 -60 2 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -180 0 0 {name=M7
W=1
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
C {devices/lab_pin.sym} 640 -180 0 0 {name=l25 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 -230 2 0 {name=l26 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} 720 -130 2 0 {name=l27 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 720 -180 2 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=M8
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
C {devices/lab_pin.sym} 640 -60 0 0 {name=l29 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 -110 2 0 {name=l30 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 720 -10 2 0 {name=l31 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} 720 -60 2 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 120 0 0 {name=M9
W=1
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
C {devices/lab_pin.sym} 440 120 0 0 {name=l33 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 520 70 2 0 {name=l34 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 520 170 2 0 {name=l35 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 520 120 2 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=M10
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
C {devices/lab_pin.sym} 440 240 0 0 {name=l37 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 520 190 2 0 {name=l38 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 520 290 2 0 {name=l39 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 520 240 2 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 120 0 0 {name=M11
W=1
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
C {devices/lab_pin.sym} 640 120 0 0 {name=l41 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 720 70 2 0 {name=l42 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 720 170 2 0 {name=l43 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 120 2 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 240 0 0 {name=M12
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
C {devices/lab_pin.sym} 640 240 0 0 {name=l45 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 720 190 2 0 {name=l46 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 720 290 2 0 {name=l47 sig_type=std_logic lab=AM}
C {devices/lab_pin.sym} 720 240 2 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -160 -100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -160 -40 0 0 {name=p2 lab=C}
C {devices/opin.sym} 900 180 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -320 -240 2 0 {name=p4 lab=PC1}
C {devices/iopin.sym} -320 -200 2 0 {name=p5 lab=NC1}
C {devices/iopin.sym} -320 -160 2 0 {name=p6 lab=PC2}
C {devices/iopin.sym} -320 -120 2 0 {name=p7 lab=NC2}
C {devices/iopin.sym} -320 -80 2 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -320 -40 2 0 {name=p9 lab=VSS}
C {devices/lab_pin.sym} -120 -100 2 0 {name=l49 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -120 -40 2 0 {name=l50 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 860 180 0 0 {name=l51 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} -280 -240 2 0 {name=l52 sig_type=std_logic lab=PC1}
C {devices/lab_pin.sym} -280 -200 2 0 {name=l53 sig_type=std_logic lab=NC1}
C {devices/lab_pin.sym} -280 -160 2 0 {name=l54 sig_type=std_logic lab=PC2}
C {devices/lab_pin.sym} -280 -120 2 0 {name=l55 sig_type=std_logic lab=NC2}
C {devices/lab_pin.sym} -280 -80 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 -40 2 0 {name=l57 sig_type=std_logic lab=VSS}
