v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {iref diode, 5 uA, 8/8 for flicker} 305 -412 0 1 0.2 0.2 {}
T {1:1 copy into the vbp diode} 590 -412 0 0 0.2 0.2 {}
T {vbp diode, the 5 uA PMOS unit} 565 -892 0 1 0.2 0.2 {}
T {replica of the buffer source MS, full current, same degeneration} 910 -892 0 0 0.2 0.2 {}
T {replica of the buffer, sets VSD of MP6} 910 -732 0 0 0.2 0.2 {}
T {vbn diode, upper half, as MK} 910 -572 0 0 0.2 0.2 {}
T {vbn diode, lower half, as ML} 910 -412 0 0 0.2 0.2 {}
T {vbt diode, 64 DAC units} 1230 -892 0 0 0.2 0.2 {}
T {0.94 uA, 15 nA per DAC unit} 1230 -412 0 0 0.2 0.2 {}
T {as RS0, RS1 under MS} 1760 -960 0 0 0.2 0.2 {}
T {as RK0, RK1 under ML} 1760 -460 0 0 0.2 0.2 {}
N 120 -1000 580 -1000 {}
N 580 -1000 900 -1000 {}
N 900 -1000 1220 -1000 {}
N 120 -360 320 -360 {}
N 320 -360 580 -360 {}
N 580 -360 900 -360 {}
N 900 -360 1220 -360 {}
N 580 -1000 580 -950 {}
N 1220 -1000 1220 -950 {}
N 320 -410 320 -360 {}
N 580 -410 580 -360 {}
N 1220 -410 1220 -360 {}
N 120 -520 320 -520 {}
N 320 -520 320 -470 {}
N 320 -520 400 -520 {}
N 400 -520 400 -440 {}
N 360 -440 400 -440 {}
N 400 -440 540 -440 {}
N 580 -890 580 -820 {}
N 580 -820 580 -470 {}
N 620 -920 660 -920 {}
N 660 -920 860 -920 {}
N 660 -920 660 -820 {}
N 580 -820 660 -820 {}
N 660 -820 1500 -820 {}
N 900 -890 900 -860 {}
N 900 -860 900 -790 {}
N 900 -730 900 -700 {}
N 900 -700 900 -660 {}
N 900 -660 900 -630 {}
N 900 -570 900 -520 {}
N 900 -520 900 -470 {}
N 820 -700 900 -700 {}
N 820 -700 820 -600 {}
N 820 -600 860 -600 {}
N 820 -600 820 -440 {}
N 820 -440 860 -440 {}
N 900 -660 1500 -660 {}
N 1220 -890 1220 -860 {}
N 1220 -860 1220 -540 {}
N 1220 -540 1220 -470 {}
N 1140 -920 1180 -920 {}
N 1140 -920 1140 -860 {}
N 1140 -860 1220 -860 {}
N 1220 -540 1500 -540 {}
N 580 -440 680 -440 {}
N 900 -920 1000 -920 {}
N 900 -760 1000 -760 {}
N 900 -600 1000 -600 {}
N 900 -440 1000 -440 {}
N 1220 -920 1320 -920 {}
N 1220 -440 1320 -440 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -920 0 0 {name=MP6[4:0]
L=2
W=640
nf=8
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
C {sky130_fd_pr/pfet_01v8.sym} 880 -760 0 0 {name=MP7[4:0]
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 880 -600 0 0 {name=MN6[4:0]
L=10
W=48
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
C {sky130_fd_pr/nfet_01v8.sym} 880 -440 0 0 {name=MN7[4:0]
L=10
W=48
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -920 0 0 {name=MPT[63:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=MN8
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
C {devices/opin.sym} 1500 -820 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 1500 -660 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} 1500 -540 0 0 {name=p6 lab=vbt}
C {devices/lab_pin.sym} 860 -760 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -860 0 1 {name=l2 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l3 sig_type=std_logic lab=vbn_mid}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l4 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 680 -440 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -920 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -760 0 1 {name=l7 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1000 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -440 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -920 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -920 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -950 0 1 {name=l14 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 900 -410 0 1 {name=l15 sig_type=std_logic lab=nx}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 -940 0 0 {name=RP0
L=166
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -910 0 1 {name=l17 sig_type=std_logic lab=px}
C {sky130_fd_pr/res_high_po_2p85.sym} 1620 -440 0 0 {name=RN0
L=150
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l18 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 -940 0 0 {name=RP1
L=166
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -970 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 -910 0 1 {name=l21 sig_type=std_logic lab=px}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 -440 0 0 {name=RN1
L=150
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -470 0 1 {name=l22 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1700 -410 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -940 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -940 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 -440 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l27 sig_type=std_logic lab=vss}
