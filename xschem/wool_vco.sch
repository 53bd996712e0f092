v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wool_vco, typed out by xschem/wool_vco.py (do not edit by hand)} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 30 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -200 60 0 1 {name=p3 lab=vin}
C {devices/iopin.sym} -200 90 0 1 {name=p4 lab=trim5}
C {devices/iopin.sym} -200 120 0 1 {name=p5 lab=trim4}
C {devices/iopin.sym} -200 150 0 1 {name=p6 lab=trim3}
C {devices/iopin.sym} -200 180 0 1 {name=p7 lab=trim2}
C {devices/iopin.sym} -200 210 0 1 {name=p8 lab=trim1}
C {devices/iopin.sym} -200 240 0 1 {name=p9 lab=trim0}
C {devices/iopin.sym} -200 270 0 1 {name=p10 lab=fout}
C {wool_ref.sym} 0 0 0 0 {name=xref}
C {devices/lab_pin.sym} -100.0 -90.0 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100.0 -30.0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100.0 -90.0 0 1 {name=l3 sig_type=std_logic lab=iw}
C {devices/lab_pin.sym} 100.0 -54.0 0 1 {name=l4 sig_type=std_logic lab=vref2}
C {devices/lab_pin.sym} 100.0 -18.0 0 1 {name=l5 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 100.0 18.0 0 1 {name=l6 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 100.0 54.0 0 1 {name=l7 sig_type=std_logic lab=ibv}
C {wool_dac6.sym} 400 0 0 0 {name=xdac}
C {devices/lab_pin.sym} 300.0 -225.0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300.0 -195.0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300.0 -165.0 0 0 {name=l10 sig_type=std_logic lab=iw}
C {devices/lab_pin.sym} 300.0 -135.0 0 0 {name=l11 sig_type=std_logic lab=vref2}
C {devices/lab_pin.sym} 500.0 0.0 0 1 {name=l12 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 300.0 45.0 0 0 {name=l13 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 300.0 15.0 0 0 {name=l14 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 300.0 -15.0 0 0 {name=l15 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 300.0 -45.0 0 0 {name=l16 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 300.0 -75.0 0 0 {name=l17 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 300.0 -105.0 0 0 {name=l18 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 300.0 225.0 0 0 {name=l19 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 300.0 195.0 0 0 {name=l20 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 300.0 165.0 0 0 {name=l21 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 300.0 135.0 0 0 {name=l22 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 300.0 105.0 0 0 {name=l23 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 300.0 75.0 0 0 {name=l24 sig_type=std_logic lab=trimb5}
C {wool_comp_n.sym} 800 0 0 0 {name=xcn}
C {devices/lab_pin.sym} 700.0 -60.0 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700.0 -30.0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700.0 0.0 0 0 {name=l27 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 700.0 30.0 0 0 {name=l28 sig_type=std_logic lab=vref1}
C {devices/lab_pin.sym} 700.0 60.0 0 0 {name=l29 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 900.0 0.0 0 1 {name=l30 sig_type=std_logic lab=cn_out}
C {wool_comp_p.sym} 1200 0 0 0 {name=xcp}
C {devices/lab_pin.sym} 1100.0 -60.0 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100.0 -30.0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100.0 0.0 0 0 {name=l33 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1100.0 30.0 0 0 {name=l34 sig_type=std_logic lab=vref2}
C {devices/lab_pin.sym} 1100.0 60.0 0 0 {name=l35 sig_type=std_logic lab=ibp}
C {devices/lab_pin.sym} 1300.0 0.0 0 1 {name=l36 sig_type=std_logic lab=cp_out}
C {wool_v2i.sym} 1600 0 0 0 {name=xvi}
C {devices/lab_pin.sym} 1500.0 -120.0 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1500.0 -90.0 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500.0 -60.0 0 0 {name=l39 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1500.0 -30.0 0 0 {name=l40 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 1500.0 0.0 0 0 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1500.0 30.0 0 0 {name=l42 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1500.0 60.0 0 0 {name=l43 sig_type=std_logic lab=ibv}
C {devices/lab_pin.sym} 1700.0 0.0 0 1 {name=l44 sig_type=std_logic lab=vr}
C {devices/lab_pin.sym} 1500.0 90.0 0 0 {name=l45 sig_type=std_logic lab=ibn}
C {devices/lab_pin.sym} 1500.0 120.0 0 0 {name=l46 sig_type=std_logic lab=ibp}
C {wool_mim_array.sym} 2000 0 0 0 {name=xcap}
C {devices/lab_pin.sym} 2000.0 -60.0 0 1 {name=l47 sig_type=std_logic lab=vcap}
C {devices/lab_pin.sym} 2000.0 60.0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_stdcells/nor2_1.sym} 0 600 0 0 {name=xnq VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -60.0 580.0 0 0 {name=l49 sig_type=std_logic lab=cp_out}
C {devices/lab_pin.sym} -60.0 620.0 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 60.0 600.0 0 1 {name=l51 sig_type=std_logic lab=q}
C {sky130_stdcells/nor2_1.sym} 200 600 0 0 {name=xnqb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 140.0 580.0 0 0 {name=l52 sig_type=std_logic lab=cn_out}
C {devices/lab_pin.sym} 140.0 620.0 0 0 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 260.0 600.0 0 1 {name=l54 sig_type=std_logic lab=qb}
C {sky130_stdcells/buf_2.sym} 400 600 0 0 {name=xbuf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360.0 600.0 0 0 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440.0 600.0 0 1 {name=l56 sig_type=std_logic lab=fout}
C {sky130_stdcells/inv_1.sym} 600 600 0 0 {name=xinv0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560.0 600.0 0 0 {name=l57 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 640.0 600.0 0 1 {name=l58 sig_type=std_logic lab=trimb0}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=xinv1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 760.0 600.0 0 0 {name=l59 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 840.0 600.0 0 1 {name=l60 sig_type=std_logic lab=trimb1}
C {sky130_stdcells/inv_1.sym} 1000 600 0 0 {name=xinv2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960.0 600.0 0 0 {name=l61 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1040.0 600.0 0 1 {name=l62 sig_type=std_logic lab=trimb2}
C {sky130_stdcells/inv_1.sym} 1200 600 0 0 {name=xinv3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160.0 600.0 0 0 {name=l63 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1240.0 600.0 0 1 {name=l64 sig_type=std_logic lab=trimb3}
C {sky130_stdcells/inv_1.sym} 1400 600 0 0 {name=xinv4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1360.0 600.0 0 0 {name=l65 sig_type=std_logic lab=trim4}
C {devices/lab_pin.sym} 1440.0 600.0 0 1 {name=l66 sig_type=std_logic lab=trimb4}
C {sky130_stdcells/inv_1.sym} 1600 600 0 0 {name=xinv5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1560.0 600.0 0 0 {name=l67 sig_type=std_logic lab=trim5}
C {devices/lab_pin.sym} 1640.0 600.0 0 1 {name=l68 sig_type=std_logic lab=trimb5}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1000 0 0 {name=RZ
L=8.3
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l69 sig_type=std_logic lab=vc}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l70 sig_type=std_logic lab=vcap}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l71 sig_type=std_logic lab=vss}
