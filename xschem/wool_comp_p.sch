v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_comp_p, typed out by xschem/wool_comp.py from cells/wool_comp.tcl (do not edit by hand)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 60 0 1 {name=p3 lab=vc}
C {devices/iopin.sym} -200 90 0 1 {name=p4 lab=ref}
C {devices/iopin.sym} -200 120 0 1 {name=p5 lab=ib}
C {devices/iopin.sym} -200 150 0 1 {name=p6 lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MB1
L=2
W=1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MBP
L=2
W=1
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
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MB2
L=2
W=1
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MT1A
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MT2A
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 820 30 0 1 {name=l17 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MT1B
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MT2B
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPB
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 1420 30 0 1 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MT2C
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l33 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MT1C
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 1820 30 0 1 {name=l37 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MT2D
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 2020 30 0 1 {name=l41 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=MT1D
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 2220 30 0 1 {name=l45 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPAIRA1
L=1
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
C {devices/lab_pin.sym} 2420 30 0 1 {name=l49 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l51 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPAIRA2
L=1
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
C {devices/lab_pin.sym} 2620 30 0 1 {name=l53 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l54 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l55 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPAIRA3
L=1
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
C {devices/lab_pin.sym} 2820 30 0 1 {name=l57 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l58 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l59 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPAIRA4
L=1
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
C {devices/lab_pin.sym} 3020 30 0 1 {name=l61 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l62 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l63 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPAIRB1
L=1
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
C {devices/lab_pin.sym} 20 190 0 1 {name=l65 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -20 160 0 0 {name=l66 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 20 130 0 1 {name=l67 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 160 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=MPAIRB2
L=1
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
C {devices/lab_pin.sym} 220 190 0 1 {name=l69 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 180 160 0 0 {name=l70 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 220 130 0 1 {name=l71 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 160 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MPAIRB3
L=1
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
C {devices/lab_pin.sym} 420 190 0 1 {name=l73 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 380 160 0 0 {name=l74 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 420 130 0 1 {name=l75 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 160 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MPAIRB4
L=1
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
C {devices/lab_pin.sym} 620 190 0 1 {name=l77 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 160 0 0 {name=l78 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 620 130 0 1 {name=l79 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 620 160 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MY
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 820 130 0 1 {name=l81 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 160 0 0 {name=l82 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 190 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 160 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MX
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1020 130 0 1 {name=l85 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 980 160 0 0 {name=l86 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1020 190 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M5
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1220 130 0 1 {name=l89 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l90 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MIN0
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1420 130 0 1 {name=l93 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l94 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=MIN1
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1620 130 0 1 {name=l97 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l98 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=MIN2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1820 130 0 1 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l102 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=MXB
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2020 130 0 1 {name=l105 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l106 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 160 0 0 {name=MLA1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2220 130 0 1 {name=l109 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l110 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2220 190 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 160 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=MLA2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2420 130 0 1 {name=l113 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l114 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=MXA
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2620 130 0 1 {name=l117 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l118 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 160 0 0 {name=MLB1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 2820 130 0 1 {name=l121 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l122 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2820 190 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 160 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MLB2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 3020 130 0 1 {name=l125 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l126 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=M2B
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 20 350 0 1 {name=l129 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 320 0 0 {name=l130 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l131 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 20 320 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 320 0 0 {name=M2A
L=0.5
W=1
nf=1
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
C {devices/lab_pin.sym} 220 350 0 1 {name=l133 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 180 320 0 0 {name=l134 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 220 290 0 1 {name=l135 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 220 320 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 320 0 0 {name=MSA
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 420 350 0 1 {name=l137 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 320 0 0 {name=l138 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 290 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 320 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 320 0 0 {name=MSB
L=2
W=1
nf=1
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
C {devices/lab_pin.sym} 620 350 0 1 {name=l141 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 580 320 0 0 {name=l142 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 290 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 320 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MIP0
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 820 350 0 1 {name=l145 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 780 320 0 0 {name=l146 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 820 290 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MIP1
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1020 350 0 1 {name=l149 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 980 320 0 0 {name=l150 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MIP2
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 1220 350 0 1 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l154 sig_type=std_logic lab=o4}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l156 sig_type=std_logic lab=vdd}
