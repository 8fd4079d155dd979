* first-cut operating points
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.62
vcm cm 0 0.486
iref nb 0 3e-06
xm8 nb nb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=4
e5 t5 0 s1 0 1
vm5 d5 t5 0
xm5 d5 nb vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=8
vm7 d7 cm 0
xm7 d7 nb vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=2 nf=32
i1 0 s1 3e-06
e1 d1 0 g3 0 1
xm1 d1 cm s1 s1 sky130_fd_pr__pfet_01v8 W=320 L=0.75 nf=64
i1h 0 s1h 3e-06
xm1h d1 cm s1h s1h sky130_fd_pr__pfet_01v8 W=160 L=0.75 nf=64
i3 vdd g3 3e-06
xm3 g3 g3 0 0 sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1
e6 g6 0 g3 0 1
xm6 cm g6 0 0 sky130_fd_pr__nfet_01v8 W=40 L=8 nf=8
f3 vdd g3t vm5 0.5
xm3t g3t g3t 0 0 sky130_fd_pr__nfet_01v8 W=5 L=8 nf=1
f6 vdd d6 vm7 1
e6t g6t 0 d6 cm 1e4
xm6t d6 g6t 0 0 sky130_fd_pr__nfet_01v8 W=40 L=8 nf=8
er rs 0 cm 0 1
vr rs rd 1m
xmr rd vdd rs 0 sky130_fd_pr__nfet_01v8 W=5 L=5.04 nf=1
vso ss sd 1m
eso ss 0 g3 0 1
xmson sd vdd ss 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1
xmsop sd 0 ss vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
vsi si sj 1m
esi si 0 cm 0 1
xmsin sj vdd si 0 sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1
xmsip sj 0 si vdd sky130_fd_pr__pfet_01v8 W=0.75 L=0.15 nf=1
xcc ct 0 sky130_fd_pr__cap_mim_m3_1 W=38 L=38 MF=3 m=3
vcc ct 0 dc 0 ac 1
.control
op
let m1_gm = @m.xm1.msky130_fd_pr__pfet_01v8[gm]
print m1_gm
let m1_gds = @m.xm1.msky130_fd_pr__pfet_01v8[gds]
print m1_gds
let m1_vdsat = @m.xm1.msky130_fd_pr__pfet_01v8[vdsat]
print m1_vdsat
let m1_cgg = @m.xm1.msky130_fd_pr__pfet_01v8[cgg]
print m1_cgg
let m1_cdg = @m.xm1.msky130_fd_pr__pfet_01v8[cdg]
print m1_cdg
let m1_cdd = @m.xm1.msky130_fd_pr__pfet_01v8[cdd]
print m1_cdd
let m1_capbd = @m.xm1.msky130_fd_pr__pfet_01v8[capbd]
print m1_capbd
let m1_cgdo = @m.xm1.msky130_fd_pr__pfet_01v8[cgdo]
print m1_cgdo
let m1h_gm = @m.xm1h.msky130_fd_pr__pfet_01v8[gm]
print m1h_gm
let m1h_gds = @m.xm1h.msky130_fd_pr__pfet_01v8[gds]
print m1h_gds
let m1h_cdd = @m.xm1h.msky130_fd_pr__pfet_01v8[cdd]
print m1h_cdd
let m1h_capbd = @m.xm1h.msky130_fd_pr__pfet_01v8[capbd]
print m1h_capbd
let m1h_cgdo = @m.xm1h.msky130_fd_pr__pfet_01v8[cgdo]
print m1h_cgdo
let m3_gm = @m.xm3.msky130_fd_pr__nfet_01v8[gm]
print m3_gm
let m3_gds = @m.xm3.msky130_fd_pr__nfet_01v8[gds]
print m3_gds
let m3_vdsat = @m.xm3.msky130_fd_pr__nfet_01v8[vdsat]
print m3_vdsat
let m3_cgg = @m.xm3.msky130_fd_pr__nfet_01v8[cgg]
print m3_cgg
let m3_cdg = @m.xm3.msky130_fd_pr__nfet_01v8[cdg]
print m3_cdg
let m3_cdd = @m.xm3.msky130_fd_pr__nfet_01v8[cdd]
print m3_cdd
let m3_capbd = @m.xm3.msky130_fd_pr__nfet_01v8[capbd]
print m3_capbd
let m3_cgdo = @m.xm3.msky130_fd_pr__nfet_01v8[cgdo]
print m3_cgdo
let m5_id = @m.xm5.msky130_fd_pr__pfet_01v8[id]
print m5_id
let m5_vdsat = @m.xm5.msky130_fd_pr__pfet_01v8[vdsat]
print m5_vdsat
let m5_gm = @m.xm5.msky130_fd_pr__pfet_01v8[gm]
print m5_gm
let m6_gm = @m.xm6.msky130_fd_pr__nfet_01v8[gm]
print m6_gm
let m6_gds = @m.xm6.msky130_fd_pr__nfet_01v8[gds]
print m6_gds
let m6_id = @m.xm6.msky130_fd_pr__nfet_01v8[id]
print m6_id
let m6_cgg = @m.xm6.msky130_fd_pr__nfet_01v8[cgg]
print m6_cgg
let m6_cdg = @m.xm6.msky130_fd_pr__nfet_01v8[cdg]
print m6_cdg
let m7_id = @m.xm7.msky130_fd_pr__pfet_01v8[id]
print m7_id
let m7_gds = @m.xm7.msky130_fd_pr__pfet_01v8[gds]
print m7_gds
let m7_gm = @m.xm7.msky130_fd_pr__pfet_01v8[gm]
print m7_gm
let m8_id = @m.xm8.msky130_fd_pr__pfet_01v8[id]
print m8_id
let mson_vth = @m.xmson.msky130_fd_pr__nfet_01v8[vth]
print mson_vth
let mson_cgg = @m.xmson.msky130_fd_pr__nfet_01v8[cgg]
print mson_cgg
let mson_cdd = @m.xmson.msky130_fd_pr__nfet_01v8[cdd]
print mson_cdd
let mson_capbd = @m.xmson.msky130_fd_pr__nfet_01v8[capbd]
print mson_capbd
let mson_cgdo = @m.xmson.msky130_fd_pr__nfet_01v8[cgdo]
print mson_cgdo
let msop_cgg = @m.xmsop.msky130_fd_pr__pfet_01v8[cgg]
print msop_cgg
let msop_cdd = @m.xmsop.msky130_fd_pr__pfet_01v8[cdd]
print msop_cdd
let msop_capbd = @m.xmsop.msky130_fd_pr__pfet_01v8[capbd]
print msop_capbd
let msop_cgdo = @m.xmsop.msky130_fd_pr__pfet_01v8[cgdo]
print msop_cgdo
let msin_vth = @m.xmsin.msky130_fd_pr__nfet_01v8[vth]
print msin_vth
let msin_qd = @m.xmsin.msky130_fd_pr__nfet_01v8[qd]
print msin_qd
let msin_qs = @m.xmsin.msky130_fd_pr__nfet_01v8[qs]
print msin_qs
let msip_qd = @m.xmsip.msky130_fd_pr__pfet_01v8[qd]
print msip_qd
let msip_qs = @m.xmsip.msky130_fd_pr__pfet_01v8[qs]
print msip_qs
let vsg1 = v(s1) - v(cm)
let vgs3 = v(g3)
let rz = 1m / abs(i(vr))
let ron_out = 1m / abs(i(vso))
let ron_in = 1m / abs(i(vsi))
let vgs3_at_half_i5 = v(g3t)
let vgs6_at_i7 = v(g6t)
print vsg1 vgs3 rz ron_out ron_in vgs3_at_half_i5 vgs6_at_i7
ac lin 1 1e6 1e6
let cc = mag(i(vcc)) / (2 * pi * 1e6)
print cc
.endc
.end
