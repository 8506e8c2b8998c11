.subckt synchroniser hit ref vbn_f vbp_f rst arm start_p start_n stop_p stop_n stop_out vdd vss
* reset buffer
xrb_p rst_b rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* reset timing is not critical, so the smallest 2:1 inverter drives the sampler and latch resets
xrb_n rst_b rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xrb_p
xri_p rst_i rst_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* drives the resets of the hit, start and stop latches, so twice xrb_p
xri_n rst_i rst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xri_p
cw_rst_b rst_b vss 2f
cw_rst_i rst_i vss 2f

* hit clock phases
xhc1_p hck_b hit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, loads only the two hit latch switches
xhc1_n hck_b hit vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhc1_p
xhc2_p hck hck_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xhc1_p
xhc2_n hck hck_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhc1_p

* hit latch master, open while hit is low
xhm_tn arm hck_b hm vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* smallest switch pair that passes arm within one hit edge
xhm_tp arm hck hm vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xhm_tn
xhm_ap hm_b hm vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* nand keeper input, 1:1 because the two nmos are stacked
xhm_bp hm_b rst_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xhm_ap
xhm_an hm_b hm hm_x vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhm_ap
xhm_bn hm_x rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhm_ap
xhm_fp hm_f hm_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* weak feedback, well below the switches so a hit edge always wins
xhm_fn hm_f hm_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xhm_fp
xhm_gn hm_f hck hm vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xhm_fp
xhm_gp hm_f hck_b hm vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xhm_fp

* hit latch slave, open while hit is high
xhs_tn hm_b hck hs vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhm_tn
xhs_tp hm_b hck_b hs vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xhm_tn
xhs_ap hs_x hs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* nor stack, pmos doubled for the series pair
xhs_bp hq rst_i hs_x vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xhs_ap
xhs_an hq hs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* 2:1 against the stacked pmos
xhs_bn hq rst_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* reset side of the nor, as xhs_an
xhs_fp hs_f hq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xhm_fp
xhs_fn hs_f hq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xhm_fp
xhs_gn hs_f hck_b hs vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xhm_fp
xhs_gp hs_f hck hs vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xhm_fp

* hit latch output pair
xho1_p h_n hq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* drives the in_n side of the first start cell
xho1_n h_n hq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xho1_p
xho2_p h_x hq vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* half size, only loads xho3
xho2_n h_x hq vss vss sg13_lv_nmos w=0.25u l=0.13u ng=2
* as xho2_p
xho3_p h_p h_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* drives the in_p side of the first start cell, matches xho1
xho3_n h_p h_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xho3_p

* start path cells
xc1 h_p h_n a_p a_n rst vbn_f vbp_f vdd vss delay_cell
* fast-biased cell, tracks the line cells
cw_a_p a_p vss 1.5f
cw_a_n a_n vss 1.5f
xc2 ta_p ta_n b_p b_n rst vbn_f vbp_f vdd vss delay_cell
* as xc1, driven from the tap buffers so start sees the same buffer delay as the sampler
cw_b_p b_p vss 1.5f
cw_b_n b_n vss 1.5f

* start delay
xc7 b_p b_n c_p c_n rst vbn_f vbp_f vdd vss delay_cell
* as xc1, start delay made of cells so it tracks the gate clock cells
cw_c_p c_p vss 1.5f
cw_c_n c_n vss 1.5f
xc8 c_p c_n d_p d_n rst vbn_f vbp_f vdd vss delay_cell
* as xc7
cw_d_p d_p vss 1.5f
cw_d_n d_n vss 1.5f
xc10 d_p d_n f_p f_n rst vbn_f vbp_f vdd vss delay_cell
* as xc7, one cell for each gate clock cell after the first
cw_f_p f_p vss 1.5f
cw_f_n f_n vss 1.5f
xsd1_p sd_b f_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* same size as xgt1, so the start and stop set edges pass the same static stages
xsd1_n sd_b f_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsd1_p
xsd2_p sd_c sd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* dummy load that copies xgt2 on the gate clock
xsd2_n sd_c sd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsd2_p
xsg_ap sg_x vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* copy of the stop gate xgg_ap, input held on
xsg_bp s_set sd_b sg_x vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xgg_bp
xsg_an s_set vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* copy of xgg_an, held off
xsg_bn s_set sd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xgg_bn

* start latch
xsl_ap sl_x rst_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* nor latch, pmos doubled for the series pair, same as the stop latch
xsl_bp sl_q sl_qb sl_x vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xsl_an sl_q rst_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* 2:1 against the stacked pmos
xsl_bn sl_q sl_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsl_an
xsl_cp sl_y s_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xsl_dp sl_qb sl_q sl_y vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xsl_cn sl_qb s_set vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* set side four times the others, so sl_qb falls in one short stage under the stop_out load copy
xsl_dn sl_qb sl_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsl_an

* start drivers
xsp1_p sp1 sl_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, loads only xsp2
xsp1_n sp1 sl_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsp1_p
xsp2_p start_p sp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* one head cell input side and the wire, 30 ps edges
xsp2_n start_p sp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsp2_p
xsn1_p sn1 sl_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsp1_p
xsn1_n sn1 sl_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsp1_p
xsn2_p start_n sn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xsp2_p
xsn2_n start_n sn1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsp2_p
xsl_lp vdd sl_qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* copy of xpo_p's gate on the start latch
xsl_ln vss sl_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2
* copy of xpo_n's gate
cw_start_p start_p vss 5f
cw_start_n start_n vss 5f

* gate clock enable: a hit while armed or a latched hit, outside reset
* The enable follows the hit pin through two gates, well ahead of the sampler data, so a gate clock
* edge that it cuts or launches mid-phase never meets a decision of 1; the latched hit holds it until
* reset, and the gate clock cells rest between hits.
xen1_pa seen_x hit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* aoi21, hit and arm in parallel above the latched hit
xen1_pb seen_x arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xen1_pa
xen1_pc seen_b hq seen_x vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* smallest, keeps the load on hq light; its pull-up is not timed
xen1_na seen_b hit seen_y vss sg13_lv_nmos w=1u l=0.13u ng=2
* series pair at twice a 2:1 inverter nmos, the timed edge
xen1_nb seen_y arm vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xen1_na
xen1_nc seen_b hq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* smallest, only holds the enable once the hit has gone
xen2_pa en_x seen_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* nor, pmos doubled for the series pair
xen2_pb en rst en_x vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xen2_pa
xen2_na en seen_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xen2_pa
xen2_nb en rst vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* stops the gate clock within one gate of reset
xen3_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2
* 2:1, drives only the pass gate pmos and the hold-down
xen3_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xen3_p
cw_en en vss 2f

* gated reference phases for the first gate clock cell
xck1_pa ck_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* nand in place of the reference inverter, same pull-up
xck1_pb ck_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* holds ck_b high between hits
xck1_na ck_b ref ck_x vss sg13_lv_nmos w=1.5u l=0.13u ng=2
* three times a 2:1 inverter's nmos for the series pair, so in_n falls about as fast as from an inverter; ref nearest the output
xck1_nb ck_x en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
* as xck1_na
xck2_n ref en ck_p vss sg13_lv_nmos w=1.5u l=0.13u ng=2
* pass gate for the in_p side, delays about as much as the nand, so the two phases still cross together
xck2_p ref en_b ck_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* as xck2_n, passes the high level
xck2_h ck_p en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* holds in_p low between hits

* sampler tap buffers
* keep the sampler's kickback off the starved cell outputs
xtb1_p ta_p a_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, the smallest that drives the 3 um sampler gate and one cell input in about 30 ps at tt
xtb1_n ta_p a_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xtb1_p
xtb2_p ta_n a_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xtb1_p
xtb2_n ta_n a_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xtb1_p

* sampler
* reset pulls both sense nodes high and cuts the tail, so a reset released while the clock is high cannot replay an old decision
xsa_tr sa_t2 rst_b vss vss sg13_lv_nmos w=6u l=0.13u ng=4
* reset foot as wide as the tail, so it adds little to the tail resistance
xsa_t sa_t ref sa_t2 vss sg13_lv_nmos w=6u l=0.13u ng=4
* tail twice the input pair, so the first phase ends within 40 ps at tt
xsa_i1 sa_x1 ta_p sa_t vss sg13_lv_nmos w=3u l=0.13u ng=2
* gmid table nmos, l=0.13, vgs=0.6, gm/id=10.6: about 50 ua a side at the crossing
xsa_i2 sa_x2 ta_n sa_t vss sg13_lv_nmos w=3u l=0.13u ng=2
* as xsa_i1
xsa_n1 sa_s sa_r sa_x1 vss sg13_lv_nmos w=2u l=0.13u ng=2
* regeneration pair, two thirds of the input pair
xsa_n2 sa_r sa_s sa_x2 vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xsa_n1
xsa_p1 sa_s sa_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* latch pmos half the nmos, regeneration is set by the nmos
xsa_p2 sa_r sa_s vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsa_p1
xsa_c1 sa_s ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* precharge, restores the sense nodes within half a period at ss
xsa_c2 sa_r ref vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xsa_c1
xsa_c3 sa_x1 ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* precharge of the inner nodes, smaller load than the sense nodes
xsa_c4 sa_x2 ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xsa_c3
xsa_r1 sa_s rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* reset pull-up, only has to win against a tail that reset has cut
xsa_r2 sa_r rst_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xsa_r1

* sampler output latch
xso_ap sq sa_s vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* set side pull-up, twice the keeper so a decision flips the latch at once
xso_bp sq sq_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* keeper, half the set pull-up
xso_an sq sa_s so_x vss sg13_lv_nmos w=1u l=0.13u ng=2
* series pair of the keeper, 1:1 to the pmos because stacked
xso_bn so_x sq_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xso_an
xso_cp sq_b sa_r vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xso_ap
xso_dp sq_b sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xso_bp
xso_ep sq_b rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* reset pull-up, as xso_bp
xso_cn sq_b sa_r so_y vss sg13_lv_nmos w=1u l=0.13u ng=2
* three-high stack, 1 um each
xso_dn so_y sq so_z vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xso_cn
xso_en so_z rst_b vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xso_cn

* enable latch data
* Two static stages carry the decision to the enable latch. A starved cell in their place took 100 ps
* of the sampler's resolution time, and near the boundary its late edge met the gate clock.
xeb0_p e_n sq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, the smallest load on the sampler's output latch
xeb0_n e_n sq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xeb0_p
xeb1_p e_sharp e_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, drives the enable latch switches
xeb1_n e_sharp e_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xeb1_p

* gate clock
xc4 ck_p ck_b g4_p g4_n vss vbn_f vbp_f vdd vss delay_cell
* as xc1, runs on the reference from a latched hit until reset
cw_g4_p g4_p vss 1.5f
cw_g4_n g4_n vss 1.5f
xc5 g4_p g4_n g5_p g5_n vss vbn_f vbp_f vdd vss delay_cell
* as xc4
cw_g5_p g5_p vss 1.5f
cw_g5_n g5_n vss 1.5f
xc6 g5_p g5_n g6_p g6_n vss vbn_f vbp_f vdd vss delay_cell
* as xc4
cw_g6_p g6_p vss 1.5f
cw_g6_n g6_n vss 1.5f
xc9 g6_p g6_n g7_p g7_n vss vbn_f vbp_f vdd vss delay_cell
* as xc4
cw_g7_p g7_p vss 1.5f
cw_g7_n g7_n vss 1.5f
xc11 g7_p g7_n g_p g_n vss vbn_f vbp_f vdd vss delay_cell
* as xc4, five cells leave the sampler at least 100 ps to resolve at ss_cold
cw_g_p g_p vss 1.5f
cw_g_n g_n vss 1.5f
xgt1_p gck_b g_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* 2:1, drives the gate, xgt2 and two latch switches
xgt1_n gck_b g_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xgt1_p
xgt2_p gck gck_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xgt1_p
xgt2_n gck gck_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xgt1_p

* enable latch, open while the gate clock is low
xel_tn e_sharp gck_b el vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhm_tn
xel_tp e_sharp gck el vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xhm_tn
xel_ap el_b el vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xhm_ap
xel_bp el_b rst_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=2
* as xhm_ap
xel_an el_b el el_x vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhm_ap
xel_bn el_x rst_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xhm_ap
xel_fp el_f el_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xhm_fp
xel_fn el_f el_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xhm_fp
xel_gn el_f gck el vss sg13_lv_nmos w=0.3u l=0.13u ng=2
* as xhm_fp
xel_gp el_f gck_b el vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* as xhm_fp

* gate
xgg_ap gg_x el_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* nor, pmos doubled for the series pair
xgg_bp p_set gck_b gg_x vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xgg_ap
xgg_an p_set el_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* 2:1 against the stacked pmos, drives one latch input
xgg_bn p_set gck_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xgg_an

* stop latch
xpl_ap pl_x rst_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xpl_bp pl_q pl_qb pl_x vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xpl_an pl_q rst_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsl_an
xpl_bn pl_q pl_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsl_an
xpl_cp pl_y p_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xpl_dp pl_qb pl_q pl_y vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsl_ap
xpl_cn pl_qb p_set vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* as xsl_cn, pl_qb carries stop_out
xpl_dn pl_qb pl_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsl_an

* stop drivers
xpp1_p pp1 pl_q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsp1_p
xpp1_n pp1 pl_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsp1_p
xpp2_p stop_p pp1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xsp2_p
xpp2_n stop_p pp1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsp2_p
xpn1_p pn1 pl_qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=2
* as xsp1_p
xpn1_n pn1 pl_qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=2
* as xsp1_p
xpn2_p stop_n pn1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
* as xsp2_p
xpn2_n stop_n pn1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
* as xsp2_p
cw_stop_p stop_p vss 5f
cw_stop_n stop_n vss 5f

* stop copy for the logic
* stop_out is taken from pl_qb through one stage, which saves the NOR to pl_q and two inverters at ss.
* xsl_lp and xsl_ln put the same gate on sl_qb, so the START and STOP latches stay matched.
xpo_p stop_out pl_qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
* drives the wire and the logic's input, about 15 ff
xpo_n stop_out pl_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=2
* as xpo_p
cw_stop_out stop_out vss 10f
.ends
