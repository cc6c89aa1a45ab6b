v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer source, 37 uA, 80/4 fingers: long for flicker, narrow for the drain area on x} 430 -692 0 0 0.2 0.2 {}
T {common-gate buffer, short for gm_cb = 3.5 gm1 with little gate capacitance on x} 430 -552 0 0 0.2 0.2 {}
T {buffer sink, upper half, 48 wide for VDS margin over RK} 430 -412 0 0 0.2 0.2 {}
T {buffer sink, lower half, as MN7} 430 -292 0 0 0.2 0.2 {}
T {61 uA, L4 for output gain; a lower gm6 damps the buffer's inner loop} 930 -692 0 0 0.2 0.2 {}
T {VGS6 sets out1 near load_a} 930 -482 0 0 0.2 0.2 {}
T {4.4 pF, UGB = gm1/(2 pi Cc)} 715 -590 0 0 0.2 0.2 {}
T {source degeneration, 2 x 8.3 kohm in parallel, 0.15 V, gm R near 2.7} 1480 -760 0 0 0.2 0.2 {}
T {sink degeneration, 2 x 16.2 kohm in parallel, 0.3 V against the sink's noise} 1480 -340 0 0 0.2 0.2 {}
T {replica of the source MS, full current, same degeneration} 2030 -692 0 0 0.2 0.2 {}
T {replica of the buffer MB, sets VSD of MP6} 2030 -552 0 0 0.2 0.2 {}
T {vbn diode, upper half, as MK} 2030 -412 0 0 0.2 0.2 {}
T {vbn diode, lower half, as ML} 2030 -292 0 0 0.2 0.2 {}
T {as RS0, RS1 under MS} 2560 -760 0 0 0.2 0.2 {}
T {as RK0, RK1 under ML} 2560 -340 0 0 0.2 0.2 {}
N 160 -800 420 -800 {}
N 420 -800 920 -800 {}
N 160 -240 420 -240 {}
N 420 -240 920 -240 {}
N 920 -800 920 -750 {}
N 920 -480 920 -240 {}
N 160 -720 380 -720 {}
N 420 -690 420 -650 {}
N 420 -650 420 -610 {}
N 420 -550 420 -510 {}
N 420 -510 420 -470 {}
N 420 -410 420 -380 {}
N 420 -380 420 -350 {}
N 260 -440 340 -440 {}
N 340 -440 380 -440 {}
N 340 -440 340 -320 {}
N 340 -320 380 -320 {}
N 420 -650 500 -650 {}
N 500 -650 700 -650 {}
N 700 -590 700 -560 {}
N 700 -560 920 -560 {}
N 160 -510 420 -510 {}
N 420 -510 880 -510 {}
N 920 -690 920 -640 {}
N 920 -640 920 -560 {}
N 920 -560 920 -540 {}
N 920 -640 1200 -640 {}
N 420 -720 520 -720 {}
N 420 -580 520 -580 {}
N 420 -440 520 -440 {}
N 420 -320 520 -320 {}
N 920 -720 1020 -720 {}
N 920 -510 1020 -510 {}
N 2000 -690 2000 -650 {}
N 2000 -650 2000 -610 {}
N 2000 -550 2000 -510 {}
N 2000 -510 2000 -470 {}
N 2000 -410 2000 -380 {}
N 2000 -380 2000 -350 {}
N 1960 -510 2000 -510 {}
N 1920 -510 1960 -510 {}
N 1920 -510 1920 -440 {}
N 1920 -440 1960 -440 {}
N 1920 -440 1920 -320 {}
N 1920 -320 1960 -320 {}
N 2000 -720 2100 -720 {}
N 2000 -580 2100 -580 {}
N 2000 -440 2100 -440 {}
N 2000 -320 2100 -320 {}
C {devices/title.sym} 300 -120 0 0 {name=l0 author="autumn-preamp"}
C {sky130_fd_pr/pfet_01v8.sym} 400 -720 0 0 {name=MS[4:0]
L=4
W=480
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -580 0 0 {name=MB[4:0]
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=MK[4:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=ML[4:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 900 -720 0 0 {name=M7[11:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 900 -510 0 0 {name=M6[7:0]
L=1
W=4.7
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -620 0 0 {name=CC
model=cap_mim_m3_1 W=47 L=47 MF=1 spiceprefix=X}
C {devices/iopin.sym} 160 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 160 -240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 160 -720 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 160 -510 0 0 {name=p4 lab=out1}
C {devices/opin.sym} 1200 -640 0 0 {name=p5 lab=vout}
C {devices/lab_pin.sym} 380 -580 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l2 sig_type=std_logic lab=k_mid}
C {devices/lab_wire.sym} 500 -650 0 0 {name=l3 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 880 -720 0 0 {name=l4 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 520 -720 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -580 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -750 0 1 {name=l11 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l12 sig_type=std_logic lab=kx}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 -740 0 0 {name=RS0
L=71
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -710 0 1 {name=l14 sig_type=std_logic lab=sx}
C {sky130_fd_pr/res_high_po_2p85.sym} 1320 -320 0 0 {name=RK0
L=140
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -350 0 1 {name=l15 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 1320 -290 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 -740 0 0 {name=RS1
L=71
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -710 0 1 {name=l18 sig_type=std_logic lab=sx}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 -320 0 0 {name=RK1
L=140
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -350 0 1 {name=l19 sig_type=std_logic lab=kx}
C {devices/lab_pin.sym} 1400 -290 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -740 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -320 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -720 0 0 {name=MP6[4:0]
L=4
W=480
nf=6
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
C {sky130_fd_pr/pfet_01v8.sym} 1980 -580 0 0 {name=MP7[4:0]
L=0.35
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -440 0 0 {name=MN6[4:0]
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
C {sky130_fd_pr/nfet_01v8.sym} 1980 -320 0 0 {name=MN7[4:0]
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
C {devices/lab_wire.sym} 1960 -510 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 260 -440 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2000 -750 0 1 {name=l27 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 1960 -720 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2000 -650 0 1 {name=l29 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1960 -580 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -380 0 1 {name=l31 sig_type=std_logic lab=vbn_mid}
C {devices/lab_pin.sym} 2000 -290 0 1 {name=l32 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 2100 -720 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 -580 0 1 {name=l34 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 2100 -440 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 -320 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 -740 0 0 {name=RP0
L=71
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -770 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -710 0 1 {name=l38 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 2380 -740 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2480 -740 0 0 {name=RP1
L=71
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -770 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -710 0 1 {name=l41 sig_type=std_logic lab=px}
C {devices/lab_pin.sym} 2460 -740 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2400 -320 0 0 {name=RN0
L=140
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2400 -350 0 1 {name=l43 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 2400 -290 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -320 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 2480 -320 0 0 {name=RN1
L=140
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2480 -350 0 1 {name=l46 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 2480 -290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2460 -320 0 0 {name=l48 sig_type=std_logic lab=vss}
