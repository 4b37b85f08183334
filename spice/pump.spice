.subckt pump vin vout phi1 phi2 seg_en0 seg_en1 core_fast core_start vss
xcore vin vout phi1 phi2 seg_en0 seg_en1 core_fast core_start n1 n2 mxp1 mxp2 mxp3 vss pump_core

* WELL JUNCTIONS
* Extraction gives no well diodes, so the junctions of the drawn wells sit here, with
* the kit's junction parameters but without its series resistance, which comes out near
* 9 pOhm with areas in um^2 and stops the transient once a well conducts. Each deep n-well
* is also its stage's PMOS n-well, held at the higher flying node of the stage, which stands
* above every p-well inside it. The phase lines have a p-well under each stage's latch.
Ddpw_vin vin mxp1 dj_pw2dn area=60 pj=40
Ddpw_phi1_1 phi1 mxp1 dj_pw2dn area=12 pj=14
Ddpw_phi2_1 phi2 mxp1 dj_pw2dn area=12 pj=14
Ddpw_phi1_2 phi1 mxp2 dj_pw2dn area=12 pj=14
Ddpw_phi2_2 phi2 mxp2 dj_pw2dn area=12 pj=14
Ddpw_phi1_3 phi1 mxp3 dj_pw2dn area=12 pj=14
Ddpw_phi2_3 phi2 mxp3 dj_pw2dn area=12 pj=14
Ddpw_low1 low1 mxp1 dj_pw2dn area=10 pj=13
Ddpw_low2 low2 mxp1 dj_pw2dn area=10 pj=13
Ddpw_vss vss mxp1 dj_pw2dn area=20 pj=24
Ddpw_n1 n1 mxp2 dj_pw2dn area=60 pj=40
Ddpw_n2 n2 mxp3 dj_pw2dn area=60 pj=40
Ddpw_vout vout mxp3 dj_pw2dn area=20 pj=24
Dddnw_mxp1 vss mxp1 dj_ps2dn area=600 pj=110
Dddnw_mxp2 vss mxp2 dj_ps2dn area=400 pj=90
Dddnw_mxp3 vss mxp3 dj_ps2dn area=500 pj=100

.model dj_pw2dn d level=3 tlevc=1 area=1e12 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 eg=1.17 gap1=0.000473 gap2=1110 xti=3.0 tref=30
.model dj_ps2dn d level=3 tlevc=1 area=1e12 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 eg=1.17 gap1=0.000473 gap2=1110 xti=1.0 tref=30
.model dj_pd2nw d level=3 tlevc=1 area=1e12 cj={sw_nw_pw_cj*1e-12} mj=0.4509 pb=0.5348
+ cjsw={5.822e-010*1e-6*sw_func_nw_pw_cj} mjsw=0.2433 php=0.5348 cta=0.00165 ctp=0.0008
+ tpb=0.0022563 tphp=0.00165 js=4.21e-018 jsw=4.94e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.848/sw_func_nw_pw_cj} ibv=0.00106 eg=1.17 gap1=0.000473 gap2=1110 xti=5.2 tref=30
.ends pump
