.subckt pump vin vout phi1 phi2 seg_dis0 seg_dis1 str_typ str_fast str_fast_n vss
xcore vin vout phi1 phi2 seg_dis0 seg_dis1 str_typ str_fast str_fast_n pwa1 dnw1 pwb1 pws1 pwa2 dnw2 pwb2 n1 pws2 pwa3 dnw3 pwb3 n2 pws3 dnw4 nwp1 mxp1 nwp2 mxp2 nwp3 mxp3 vfast vss pump_core

* WELL JUNCTIONS
* Extraction gives no well diodes, so the junctions of the drawn wells sit here, with
* the kit's junction parameters but without its series resistance, which comes out near
* 9 pOhm with areas in um^2 and stops the transient once a well conducts.
Ddpw_pwa1 pwa1 dnw1 dj_pw2dn area=250 pj=210
Ddpw_pwb1 pwb1 dnw1 dj_pw2dn area=250 pj=210
Ddpw_vin vin dnw1 dj_pw2dn area=48.4 pj=43.72
Ddpw_pws1 pws1 dnw1 dj_pw2dn area=30 pj=28
Ddpw_pwa2 pwa2 dnw2 dj_pw2dn area=250 pj=210
Ddpw_pwb2 pwb2 dnw2 dj_pw2dn area=250 pj=210
Ddpw_n1 n1 dnw2 dj_pw2dn area=48.4 pj=43.72
Ddpw_pws2 pws2 dnw2 dj_pw2dn area=30 pj=28
Ddpw_pwa3 pwa3 dnw3 dj_pw2dn area=250 pj=210
Ddpw_pwb3 pwb3 dnw3 dj_pw2dn area=250 pj=210
Ddpw_n2 n2 dnw3 dj_pw2dn area=48.4 pj=43.72
Ddpw_pws3 pws3 dnw3 dj_pw2dn area=30 pj=28
Ddpw_dnw3 dnw3 dnw4 dj_pw2dn area=30 pj=29
Dddnw_dnw1 vss dnw1 dj_ps2dn area=1330 pj=146
Dddnw_dnw2 vss dnw2 dj_ps2dn area=1330 pj=146
Dddnw_dnw3 vss dnw3 dj_ps2dn area=1360 pj=147
Dddnw_dnw4 vss dnw4 dj_ps2dn area=210 pj=58
Ddnw_nwp1 vss nwp1 dj_pd2nw area=420 pj=170
Ddnw_mxp1 vss mxp1 dj_pd2nw area=20 pj=18
Ddnw_nwp2 vss nwp2 dj_pd2nw area=420 pj=170
Ddnw_mxp2 vss mxp2 dj_pd2nw area=20 pj=18
Ddnw_nwp3 vss nwp3 dj_pd2nw area=420 pj=170
Ddnw_mxp3 vss mxp3 dj_pd2nw area=20 pj=18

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
