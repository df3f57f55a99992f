* Hoalif core placement

* The core places the drawn cells without wiring them, so every port but the
* substrate's VSS is a net of its own instance.
.subckt hoalif_core VSS
XQUAD q_oip q_oin q_oqp q_oqn q_gip q_gin q_gqp q_gqn q_sip q_sin q_sqp q_sqn VSS hoalif_input_quad
XBIP bip_vdd VSS bip_inp bip_inn bip_out bip_pb bip_enb hoalif_booster
XBQP bqp_vdd VSS bqp_inp bqp_inn bqp_out bqp_pb bqp_enb hoalif_booster
XBIN bin_vdd VSS bin_inp bin_inn bin_out bin_pb bin_enb hoalif_booster
XBQN bqn_vdd VSS bqn_inp bqn_inn bqn_out bqn_pb bqn_enb hoalif_booster
XOIP oip_vdd VSS oip_sense oip_out oip_vcm oip_rotp oip_rotn oip_lp oip_sh oip_nbo oip_pre oip_hold oip_holdb oip_enb hoalif_offset_loop
XOIN oin_vdd VSS oin_sense oin_out oin_vcm oin_rotp oin_rotn oin_lp oin_sh oin_nbo oin_pre oin_hold oin_holdb oin_enb hoalif_offset_loop
XOQP oqp_vdd VSS oqp_sense oqp_out oqp_vcm oqp_rotp oqp_rotn oqp_lp oqp_sh oqp_nbo oqp_pre oqp_hold oqp_holdb oqp_enb hoalif_offset_loop
XOQN oqn_vdd VSS oqn_sense oqn_out oqn_vcm oqn_rotp oqn_rotn oqn_lp oqn_sh oqn_nbo oqn_pre oqn_hold oqn_holdb oqn_enb hoalif_offset_loop
XLOAD l_vdd VSS l_oip l_oin l_oqp l_oqn l_sip l_sin l_sqp l_sqn l_ref l_vrep l_hold l_holdb l_nb l_enb l_vtop hoalif_load
XBIAS bias_vdd VSS bias_iref bias_en bias_hold bias_vcm bias_vtop bias_repgate bias_nb bias_pb bias_nbo bias_vrep
+ bias_pre bias_enb bias_holdb bias_sip bias_sin bias_sqp bias_sqn hoalif_bias
XTOP top_vdd VSS top_vcm top_pb top_en top_enb top_sense top_vtop top_fb top_replica hoalif_top
XWIN win_vdd VSS win_ref win_vrep win_pb win_en win_enb win_hold win_holdi hoalif_window
.ends
