.subckt elmis_top ibias irst out sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ s_rst s_dump s_int s_elec mute cal_on cmp vdd vddh vss

* logic output cells
xbs11 sel11 vss vss vdd vdd bsel11 sky130_fd_sc_hd__buf_2
xbs10 sel10 vss vss vdd vdd bsel10 sky130_fd_sc_hd__buf_2
xbs9 sel9 vss vss vdd vdd bsel9 sky130_fd_sc_hd__buf_2
xbs8 sel8 vss vss vdd vdd bsel8 sky130_fd_sc_hd__buf_2
xbs7 sel7 vss vss vdd vdd bsel7 sky130_fd_sc_hd__buf_2
xbs6 sel6 vss vss vdd vdd bsel6 sky130_fd_sc_hd__buf_2
xbs5 sel5 vss vss vdd vdd bsel5 sky130_fd_sc_hd__buf_2
xbs4 sel4 vss vss vdd vdd bsel4 sky130_fd_sc_hd__buf_2
xbs3 sel3 vss vss vdd vdd bsel3 sky130_fd_sc_hd__buf_2
xbs2 sel2 vss vss vdd vdd bsel2 sky130_fd_sc_hd__buf_2
xbs1 sel1 vss vss vdd vdd bsel1 sky130_fd_sc_hd__buf_2
xbs0 sel0 vss vss vdd vdd bsel0 sky130_fd_sc_hd__buf_2
xbrst s_rst vss vss vdd vdd brst sky130_fd_sc_hd__buf_2
xbdump s_dump vss vss vdd vdd bdump sky130_fd_sc_hd__buf_2
xbint s_int vss vss vdd vdd bint sky130_fd_sc_hd__buf_2
xbelec s_elec vss vss vdd vdd belec sky130_fd_sc_hd__buf_2
xbmute mute vss vss vdd vdd bmute sky130_fd_sc_hd__buf_2
xbcal cal_on vss vss vdd vdd bcal sky130_fd_sc_hd__buf_2

* level shifters
xlrst brst s_rst_h rst_nc vdd vddh vss elmis_lshv
xldump bdump s_dump_h dump_nc vdd vddh vss elmis_lshv
xlint bint s_int_h int_nc vdd vddh vss elmis_lshv
xlelec belec s_elec_h elec_nc vdd vddh vss elmis_lshv
xlmute bmute mute_h mute_nc vdd vddh vss elmis_lshv
xlcal bcal ref_en_h pd_h vdd vddh vss elmis_lshv

* analog core
xbias ibias ng vx_ref vr vrr vt ibp_amp ibn_cmp ref_en_h vdd vddh vss elmis_bias
xdac x ng bsel11 bsel10 bsel9 bsel8 bsel7 bsel6 bsel5 bsel4 bsel3 bsel2 bsel1 bsel0 vdd vss elmis_dac
xsink x x out int vrr vx_ref ibp_amp s_elec_h s_int_h s_dump_h mute_h pd_h vddh vss elmis_sink
* the restore device takes its gate from vdd, which puts the irst pin about 1 V above vdd
xinteg irst int vr vdd s_rst_h vddh vss elmis_integ
xcomp int vt ibn_cmp pd_h cmp vdd vddh vss elmis_comp

* wire estimates
cwx x vss 4f
cwint int vss 6f
cwvr vr vss 5f
cwvt vt vss 3f
cwng ng vss 10f

.ends elmis_top
