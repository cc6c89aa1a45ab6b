v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, 25 uA in 5 units} 950 -1090 0 0 0.25 0.25 {}
T {800 um2 for A_VT, weak inversion} 480 -888 0 1 0.25 0.25 {}
T {matches MP1, well on the source} 1120 -888 0 0 0.25 0.25 {}
T {mirror output, 1:1 with MN1} 370 -730 0 1 0.25 0.25 {}
T {lvt mirror diode, VGS low for headroom} 1230 -730 0 0 0.25 0.25 {}
T {output side, 5 kohm of 10 kohm, gm R near 2} 370 -610 0 1 0.25 0.25 {}
T {output side, 5 kohm of 10 kohm, gm R near 2} 370 -490 0 1 0.25 0.25 {}
T {diode side, 5 kohm of 10 kohm, gm R near 2} 1230 -610 0 0 0.25 0.25 {}
T {diode side, 5 kohm of 10 kohm, gm R near 2} 1230 -490 0 0 0.25 0.25 {}
N 120 -1160 800 -1160 {lab=vdd}
N 800 -1160 930 -1160 {lab=vdd}
N 800 -1160 800 -1110 {lab=vdd}
N 800 -1080 930 -1080 {lab=vdd}
N 930 -1160 930 -1080 {lab=vdd}
N 120 -1080 760 -1080 {lab=vbp}
N 800 -1050 800 -980 {lab=tail}
N 540 -980 800 -980 {lab=tail}
N 800 -980 1060 -980 {lab=tail}
N 540 -980 540 -930 {lab=tail}
N 1060 -980 1060 -930 {lab=tail}
N 800 -980 800 -900 {lab=tail}
N 540 -900 800 -900 {lab=tail}
N 800 -900 1060 -900 {lab=tail}
N 120 -900 500 -900 {lab=inp}
N 1100 -900 1160 -900 {lab=inn}
N 540 -870 540 -830 {lab=dp1}
N 540 -780 540 -750 {lab=dm2}
N 1060 -870 1060 -830 {lab=dp2}
N 1060 -780 1060 -750 {lab=dm1}
N 580 -720 800 -720 {lab=load_a}
N 800 -720 1020 -720 {lab=load_a}
N 800 -780 800 -720 {lab=load_a}
N 540 -690 540 -660 {lab=sb}
N 540 -660 540 -630 {lab=sb}
N 540 -570 540 -540 {lab=sb1}
N 540 -540 540 -510 {lab=sb1}
N 540 -450 540 -380 {lab=vss}
N 390 -720 540 -720 {lab=vss}
N 390 -600 520 -600 {lab=vss}
N 390 -480 520 -480 {lab=vss}
N 390 -720 390 -600 {lab=vss}
N 390 -600 390 -480 {lab=vss}
N 390 -480 390 -380 {lab=vss}
N 1060 -690 1060 -660 {lab=sa}
N 1060 -660 1060 -630 {lab=sa}
N 1060 -570 1060 -540 {lab=sa1}
N 1060 -540 1060 -510 {lab=sa1}
N 1060 -450 1060 -380 {lab=vss}
N 1060 -720 1210 -720 {lab=vss}
N 1080 -600 1210 -600 {lab=vss}
N 1080 -480 1210 -480 {lab=vss}
N 1210 -720 1210 -600 {lab=vss}
N 1210 -600 1210 -480 {lab=vss}
N 1210 -480 1210 -380 {lab=vss}
N 120 -380 390 -380 {lab=vss}
N 390 -380 540 -380 {lab=vss}
N 540 -380 1060 -380 {lab=vss}
N 1060 -380 1210 -380 {lab=vss}
C {devices/iopin.sym} 120 -1160 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 120 -380 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 120 -1080 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 120 -900 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 120 -840 0 0 {name=p5 lab=inn}
C {devices/iopin.sym} 1440 -940 0 0 {name=p6 lab=dp1}
C {devices/iopin.sym} 1440 -900 0 0 {name=p7 lab=dp2}
C {devices/iopin.sym} 1440 -860 0 0 {name=p8 lab=dm1}
C {devices/iopin.sym} 1440 -820 0 0 {name=p9 lab=dm2}
C {devices/iopin.sym} 1440 -780 0 0 {name=p10 lab=load_a}
C {sky130_fd_pr/pfet_01v8.sym} 780 -1080 0 0 {name=MP0[4:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -900 0 0 {name=MP1
L=4
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -900 0 1 {name=MP2
L=4
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -720 0 0 {name=MN1[1:0]
L=2
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 -720 0 1 {name=MN2[1:0]
L=2
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -600 0 1 {name=RA0
L=42.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 1060 -480 0 1 {name=RA1
L=42.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 -600 0 0 {name=RB0
L=42.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_2p85.sym} 540 -480 0 0 {name=RB1
L=42.3
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -1020 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 -830 0 0 {name=l3 sig_type=std_logic lab=dp1}
C {devices/lab_pin.sym} 540 -780 0 0 {name=l8 sig_type=std_logic lab=dm2}
C {devices/lab_pin.sym} 1060 -830 0 1 {name=l9 sig_type=std_logic lab=dp2}
C {devices/lab_pin.sym} 1060 -780 0 1 {name=l10 sig_type=std_logic lab=dm1}
C {devices/lab_pin.sym} 800 -780 0 1 {name=l11 sig_type=std_logic lab=load_a}
C {devices/lab_pin.sym} 540 -660 0 0 {name=l4 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 540 -540 0 0 {name=l5 sig_type=std_logic lab=sb1}
C {devices/lab_pin.sym} 1060 -660 0 1 {name=l6 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1060 -540 0 1 {name=l7 sig_type=std_logic lab=sa1}
C {devices/title.sym} 160 -240 0 0 {name=l0 author="autumn-preamp"}
