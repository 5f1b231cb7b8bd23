summing node reset residue

vsupply vdd 0 {vdd}

* references and common level, 50 ohm each
vrefp_source vrefp_source 0 1.35
rrefp vrefp_source vrefp 50
vrefn_source vrefn_source 0 0.45
rrefn vrefn_source vrefn 50
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 50

* controls on a 10 ns clock with c9 rise at 1 ns, 100 ps edges
vrst_source rst_source 0 pwl(0 0 1n 0 1.1n {vdd} 11n {vdd} 11.1n 0)
rrst rst_source rst 50
vpre_source pre_source 0 pwl(0 0 6n 0 6.1n {vdd} 21n {vdd} 21.1n 0)
rpre pre_source pre 50
.param start=0.2
vidle idle 0 0

xcdac sump sumn vrefp vrefn pre idle idle idle idle idle idle idle idle idle idle idle idle idle idle vdd 0 mb_cdac
xreset sump sumn vcm rst vdd 0 mb_sum_reset

* estimated wire load and comparator input
cwirep sump 0 100f
cwiren sumn 0 100f
ccomparatorp sump 0 20f
ccomparatorn sumn 0 20f

* lsb probe, 8 units a side stepped by 0.45 v in opposite directions
vprobep_source probep_source 0 pwl(0 0.9 17n 0.9 17.1n 1.35)
rprobep probep_source probep 50
vproben_source proben_source 0 pwl(0 0.9 17n 0.9 17.1n 0.45)
rproben proben_source proben 50
xprobep_0 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_1 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_2 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_3 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_4 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_5 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_6 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xprobep_7 sump probep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_0 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_1 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_2 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_3 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_4 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_5 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_6 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xproben_7 sumn proben sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* three held samples of 48 units a side
xholdp_0 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_1 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_2 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_3 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_4 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_5 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_6 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_7 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_8 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_9 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_10 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_11 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_12 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_13 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_14 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_15 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_16 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_17 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_18 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_19 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_20 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_21 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_22 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_23 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_24 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_25 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_26 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_27 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_28 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_29 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_30 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_31 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_32 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_33 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_34 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_35 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_36 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_37 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_38 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_39 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_40 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_41 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_42 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_43 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_44 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_45 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_46 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_47 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_48 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_49 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_50 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_51 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_52 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_53 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_54 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_55 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_56 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_57 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_58 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_59 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_60 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_61 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_62 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_63 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_64 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_65 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_66 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_67 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_68 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_69 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_70 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_71 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_72 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_73 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_74 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_75 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_76 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_77 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_78 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_79 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_80 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_81 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_82 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_83 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_84 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_85 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_86 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_87 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_88 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_89 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_90 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_91 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_92 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_93 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_94 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_95 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_96 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_97 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_98 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_99 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_100 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_101 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_102 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_103 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_104 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_105 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_106 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_107 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_108 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_109 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_110 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_111 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_112 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_113 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_114 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_115 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_116 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_117 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_118 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_119 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_120 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_121 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_122 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_123 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_124 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_125 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_126 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_127 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_128 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_129 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_130 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_131 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_132 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_133 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_134 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_135 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_136 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_137 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_138 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_139 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_140 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_141 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_142 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdp_143 sump 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_0 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_1 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_2 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_3 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_4 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_5 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_6 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_7 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_8 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_9 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_10 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_11 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_12 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_13 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_14 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_15 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_16 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_17 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_18 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_19 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_20 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_21 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_22 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_23 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_24 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_25 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_26 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_27 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_28 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_29 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_30 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_31 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_32 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_33 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_34 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_35 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_36 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_37 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_38 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_39 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_40 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_41 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_42 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_43 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_44 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_45 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_46 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_47 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_48 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_49 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_50 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_51 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_52 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_53 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_54 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_55 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_56 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_57 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_58 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_59 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_60 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_61 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_62 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_63 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_64 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_65 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_66 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_67 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_68 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_69 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_70 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_71 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_72 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_73 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_74 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_75 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_76 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_77 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_78 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_79 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_80 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_81 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_82 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_83 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_84 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_85 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_86 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_87 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_88 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_89 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_90 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_91 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_92 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_93 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_94 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_95 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_96 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_97 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_98 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_99 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_100 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_101 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_102 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_103 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_104 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_105 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_106 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_107 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_108 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_109 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_110 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_111 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_112 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_113 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_114 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_115 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_116 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_117 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_118 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_119 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_120 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_121 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_122 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_123 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_124 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_125 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_126 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_127 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_128 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_129 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_130 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_131 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_132 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_133 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_134 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_135 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_136 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_137 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_138 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_139 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_140 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_141 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_142 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xholdn_143 sumn 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.option reltol=1e-4
* node starts 0.2 V below the common level, start apart
.ic v(sump)={0.7+start/2} v(sumn)={0.7-start/2}
.tran 100p 21n

.control
set num_threads=1
save sump sumn

* one lsb is an eighth of the probe step
run
let vd = v(sump) - v(sumn)
meas tran residue find vd at=16.9n > /dev/null
meas tran probe find vd at=20.9n > /dev/null
let residue_positive = residue / ((probe - residue) / 8)
let common = (v(sump) + v(sumn)) / 2
meas tran level find common at=16.9n > /dev/null

alterparam start=-0.2
reset
run
let vd = v(sump) - v(sumn)
meas tran residue find vd at=16.9n > /dev/null
meas tran probe find vd at=20.9n > /dev/null
let residue_negative = residue / ((probe - residue) / 8)

echo "residue_positive_lsb = $&tran1.residue_positive"
echo "residue_negative_lsb = $&residue_negative"
echo "reset_cm_v = $&tran1.level"
.endc
.end
