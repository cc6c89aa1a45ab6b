v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref diode, 5 uA, 8/8 for flicker} 305 -412 0 1 0.2 0.2 {}
T {1:1 copy into the vbp diode} 590 -412 0 0 0.2 0.2 {}
T {vbp diode, the 5 uA PMOS unit} 565 -892 0 1 0.2 0.2 {}
T {vbt diode, 64 DAC units} 910 -892 0 0 0.2 0.2 {}
T {0.94 uA, 15 nA per DAC unit} 910 -412 0 0 0.2 0.2 {}
N 120 -1000 580 -1000 {}
N 580 -1000 900 -1000 {}
N 120 -360 320 -360 {}
N 320 -360 580 -360 {}
N 580 -360 900 -360 {}
N 580 -1000 580 -950 {}
N 900 -1000 900 -950 {}
N 320 -410 320 -360 {}
N 580 -410 580 -360 {}
N 900 -410 900 -360 {}
N 120 -520 320 -520 {}
N 320 -520 320 -470 {}
N 320 -520 400 -520 {}
N 400 -520 400 -440 {}
N 360 -440 400 -440 {}
N 400 -440 540 -440 {}
N 580 -890 580 -820 {}
N 580 -820 580 -470 {}
N 620 -920 660 -920 {}
N 660 -920 660 -820 {}
N 580 -820 660 -820 {}
N 660 -820 1180 -820 {}
N 900 -890 900 -860 {}
N 900 -860 900 -540 {}
N 900 -540 900 -470 {}
N 820 -920 860 -920 {}
N 820 -920 820 -860 {}
N 820 -860 900 -860 {}
N 900 -540 1180 -540 {}
N 580 -440 680 -440 {}
N 900 -920 1000 -920 {}
N 900 -440 1000 -440 {}
N 220 -440 320 -440 {}
N 480 -920 580 -920 {}
C {devices/title.sym} 300 -200 0 0 {name=l0 author="autumn-preamp"}
C {sky130_fd_pr/nfet_01v8.sym} 340 -440 0 1 {name=MN0
L=8
W=8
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -440 0 0 {name=MN5
L=8
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -920 0 1 {name=MP5
L=4
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 880 -920 0 0 {name=MPT[63:0]
L=8
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -440 0 0 {name=MN8
L=8
W=1.8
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
C {devices/iopin.sym} 120 -1000 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -360 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 120 -520 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 1180 -820 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 1180 -540 0 0 {name=p5 lab=vbt}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -920 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -440 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -440 0 0 {name=l4 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1000 -920 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l6 sig_type=std_logic lab=vss}
