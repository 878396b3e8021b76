* ==============================================================================
* kw_bjt_array.spice  --  Q0, rotated groups, compensation units, dummies
* ==============================================================================

.subckt kw_bjt_array q0 g0 g1 g2 tie4 tie5 tie6 vss

* ------------------------------------------------------------------------------
* Q0, diode connected
* ------------------------------------------------------------------------------
* 32 separate instances, so the area draws average to 10 %/sqrt(32) = 1.8 %
XQ0_1   q0    q0  vss   vss npn13G2 Nx=1
XQ0_2   q0    q0  vss   vss npn13G2 Nx=1
XQ0_3   q0    q0  vss   vss npn13G2 Nx=1
XQ0_4   q0    q0  vss   vss npn13G2 Nx=1
XQ0_5   q0    q0  vss   vss npn13G2 Nx=1
XQ0_6   q0    q0  vss   vss npn13G2 Nx=1
XQ0_7   q0    q0  vss   vss npn13G2 Nx=1
XQ0_8   q0    q0  vss   vss npn13G2 Nx=1
XQ0_9   q0    q0  vss   vss npn13G2 Nx=1
XQ0_10  q0    q0  vss   vss npn13G2 Nx=1
XQ0_11  q0    q0  vss   vss npn13G2 Nx=1
XQ0_12  q0    q0  vss   vss npn13G2 Nx=1
XQ0_13  q0    q0  vss   vss npn13G2 Nx=1
XQ0_14  q0    q0  vss   vss npn13G2 Nx=1
XQ0_15  q0    q0  vss   vss npn13G2 Nx=1
XQ0_16  q0    q0  vss   vss npn13G2 Nx=1
XQ0_17  q0    q0  vss   vss npn13G2 Nx=1
XQ0_18  q0    q0  vss   vss npn13G2 Nx=1
XQ0_19  q0    q0  vss   vss npn13G2 Nx=1
XQ0_20  q0    q0  vss   vss npn13G2 Nx=1
XQ0_21  q0    q0  vss   vss npn13G2 Nx=1
XQ0_22  q0    q0  vss   vss npn13G2 Nx=1
XQ0_23  q0    q0  vss   vss npn13G2 Nx=1
XQ0_24  q0    q0  vss   vss npn13G2 Nx=1
XQ0_25  q0    q0  vss   vss npn13G2 Nx=1
XQ0_26  q0    q0  vss   vss npn13G2 Nx=1
XQ0_27  q0    q0  vss   vss npn13G2 Nx=1
XQ0_28  q0    q0  vss   vss npn13G2 Nx=1
XQ0_29  q0    q0  vss   vss npn13G2 Nx=1
XQ0_30  q0    q0  vss   vss npn13G2 Nx=1
XQ0_31  q0    q0  vss   vss npn13G2 Nx=1
XQ0_32  q0    q0  vss   vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Rotated groups, diode connected
* ------------------------------------------------------------------------------
* G0
XG0_1    g0    g0  vss   vss npn13G2 Nx=1
XG0_2    g0    g0  vss   vss npn13G2 Nx=1
XG0_3    g0    g0  vss   vss npn13G2 Nx=1
XG0_4    g0    g0  vss   vss npn13G2 Nx=1
XG0_5    g0    g0  vss   vss npn13G2 Nx=1
XG0_6    g0    g0  vss   vss npn13G2 Nx=1
XG0_7    g0    g0  vss   vss npn13G2 Nx=1
XG0_8    g0    g0  vss   vss npn13G2 Nx=1

* G1
XG1_1    g1    g1  vss   vss npn13G2 Nx=1
XG1_2    g1    g1  vss   vss npn13G2 Nx=1
XG1_3    g1    g1  vss   vss npn13G2 Nx=1
XG1_4    g1    g1  vss   vss npn13G2 Nx=1
XG1_5    g1    g1  vss   vss npn13G2 Nx=1
XG1_6    g1    g1  vss   vss npn13G2 Nx=1
XG1_7    g1    g1  vss   vss npn13G2 Nx=1
XG1_8    g1    g1  vss   vss npn13G2 Nx=1

* G2
XG2_1    g2    g2  vss   vss npn13G2 Nx=1
XG2_2    g2    g2  vss   vss npn13G2 Nx=1
XG2_3    g2    g2  vss   vss npn13G2 Nx=1
XG2_4    g2    g2  vss   vss npn13G2 Nx=1
XG2_5    g2    g2  vss   vss npn13G2 Nx=1
XG2_6    g2    g2  vss   vss npn13G2 Nx=1
XG2_7    g2    g2  vss   vss npn13G2 Nx=1
XG2_8    g2    g2  vss   vss npn13G2 Nx=1

* ------------------------------------------------------------------------------
* Compensation units on Q0's base
* ------------------------------------------------------------------------------
* A unit is 40 instances of Nx = 8, 10 times Q0's emitter area, sized by
* the crossed-corner sweep. Collector and emitter are tied and grounded by
* kw_comp_switch, so each unit sits in deep saturation and only its base
* current loads q0.
* tie4, 4 units
XC4_1     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_2     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_3     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_4     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_5     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_6     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_7     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_8     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_9     tie4  q0  tie4  vss npn13G2 Nx=8
XC4_10    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_11    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_12    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_13    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_14    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_15    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_16    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_17    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_18    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_19    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_20    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_21    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_22    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_23    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_24    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_25    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_26    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_27    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_28    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_29    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_30    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_31    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_32    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_33    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_34    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_35    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_36    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_37    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_38    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_39    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_40    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_41    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_42    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_43    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_44    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_45    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_46    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_47    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_48    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_49    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_50    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_51    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_52    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_53    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_54    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_55    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_56    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_57    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_58    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_59    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_60    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_61    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_62    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_63    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_64    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_65    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_66    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_67    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_68    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_69    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_70    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_71    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_72    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_73    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_74    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_75    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_76    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_77    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_78    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_79    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_80    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_81    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_82    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_83    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_84    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_85    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_86    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_87    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_88    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_89    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_90    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_91    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_92    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_93    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_94    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_95    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_96    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_97    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_98    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_99    tie4  q0  tie4  vss npn13G2 Nx=8
XC4_100   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_101   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_102   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_103   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_104   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_105   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_106   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_107   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_108   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_109   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_110   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_111   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_112   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_113   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_114   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_115   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_116   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_117   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_118   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_119   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_120   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_121   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_122   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_123   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_124   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_125   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_126   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_127   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_128   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_129   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_130   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_131   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_132   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_133   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_134   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_135   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_136   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_137   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_138   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_139   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_140   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_141   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_142   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_143   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_144   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_145   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_146   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_147   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_148   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_149   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_150   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_151   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_152   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_153   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_154   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_155   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_156   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_157   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_158   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_159   tie4  q0  tie4  vss npn13G2 Nx=8
XC4_160   tie4  q0  tie4  vss npn13G2 Nx=8

* tie5, 1 unit
XC5_1     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_2     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_3     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_4     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_5     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_6     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_7     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_8     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_9     tie5  q0  tie5  vss npn13G2 Nx=8
XC5_10    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_11    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_12    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_13    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_14    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_15    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_16    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_17    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_18    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_19    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_20    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_21    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_22    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_23    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_24    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_25    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_26    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_27    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_28    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_29    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_30    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_31    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_32    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_33    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_34    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_35    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_36    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_37    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_38    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_39    tie5  q0  tie5  vss npn13G2 Nx=8
XC5_40    tie5  q0  tie5  vss npn13G2 Nx=8

* tie6, 1 unit
XC6_1     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_2     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_3     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_4     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_5     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_6     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_7     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_8     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_9     tie6  q0  tie6  vss npn13G2 Nx=8
XC6_10    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_11    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_12    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_13    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_14    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_15    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_16    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_17    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_18    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_19    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_20    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_21    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_22    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_23    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_24    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_25    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_26    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_27    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_28    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_29    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_30    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_31    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_32    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_33    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_34    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_35    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_36    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_37    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_38    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_39    tie6  q0  tie6  vss npn13G2 Nx=8
XC6_40    tie6  q0  tie6  vss npn13G2 Nx=8

* ------------------------------------------------------------------------------
* Dummies
* ------------------------------------------------------------------------------
* ring around the 7 x 8 block of Q0 and the groups
XD_1      vss   vss vss   vss npn13G2 Nx=1
XD_2      vss   vss vss   vss npn13G2 Nx=1
XD_3      vss   vss vss   vss npn13G2 Nx=1
XD_4      vss   vss vss   vss npn13G2 Nx=1
XD_5      vss   vss vss   vss npn13G2 Nx=1
XD_6      vss   vss vss   vss npn13G2 Nx=1
XD_7      vss   vss vss   vss npn13G2 Nx=1
XD_8      vss   vss vss   vss npn13G2 Nx=1
XD_9      vss   vss vss   vss npn13G2 Nx=1
XD_10     vss   vss vss   vss npn13G2 Nx=1
XD_11     vss   vss vss   vss npn13G2 Nx=1
XD_12     vss   vss vss   vss npn13G2 Nx=1
XD_13     vss   vss vss   vss npn13G2 Nx=1
XD_14     vss   vss vss   vss npn13G2 Nx=1
XD_15     vss   vss vss   vss npn13G2 Nx=1
XD_16     vss   vss vss   vss npn13G2 Nx=1
XD_17     vss   vss vss   vss npn13G2 Nx=1
XD_18     vss   vss vss   vss npn13G2 Nx=1
XD_19     vss   vss vss   vss npn13G2 Nx=1
XD_20     vss   vss vss   vss npn13G2 Nx=1
XD_21     vss   vss vss   vss npn13G2 Nx=1
XD_22     vss   vss vss   vss npn13G2 Nx=1
XD_23     vss   vss vss   vss npn13G2 Nx=1
XD_24     vss   vss vss   vss npn13G2 Nx=1
XD_25     vss   vss vss   vss npn13G2 Nx=1
XD_26     vss   vss vss   vss npn13G2 Nx=1
XD_27     vss   vss vss   vss npn13G2 Nx=1
XD_28     vss   vss vss   vss npn13G2 Nx=1
XD_29     vss   vss vss   vss npn13G2 Nx=1
XD_30     vss   vss vss   vss npn13G2 Nx=1
XD_31     vss   vss vss   vss npn13G2 Nx=1
XD_32     vss   vss vss   vss npn13G2 Nx=1
XD_33     vss   vss vss   vss npn13G2 Nx=1
XD_34     vss   vss vss   vss npn13G2 Nx=1

* row ends of the 12 x 20 block of compensation units
XDC_1     vss   vss vss   vss npn13G2 Nx=8
XDC_2     vss   vss vss   vss npn13G2 Nx=8
XDC_3     vss   vss vss   vss npn13G2 Nx=8
XDC_4     vss   vss vss   vss npn13G2 Nx=8
XDC_5     vss   vss vss   vss npn13G2 Nx=8
XDC_6     vss   vss vss   vss npn13G2 Nx=8
XDC_7     vss   vss vss   vss npn13G2 Nx=8
XDC_8     vss   vss vss   vss npn13G2 Nx=8
XDC_9     vss   vss vss   vss npn13G2 Nx=8
XDC_10    vss   vss vss   vss npn13G2 Nx=8
XDC_11    vss   vss vss   vss npn13G2 Nx=8
XDC_12    vss   vss vss   vss npn13G2 Nx=8
XDC_13    vss   vss vss   vss npn13G2 Nx=8
XDC_14    vss   vss vss   vss npn13G2 Nx=8
XDC_15    vss   vss vss   vss npn13G2 Nx=8
XDC_16    vss   vss vss   vss npn13G2 Nx=8
XDC_17    vss   vss vss   vss npn13G2 Nx=8
XDC_18    vss   vss vss   vss npn13G2 Nx=8
XDC_19    vss   vss vss   vss npn13G2 Nx=8
XDC_20    vss   vss vss   vss npn13G2 Nx=8
XDC_21    vss   vss vss   vss npn13G2 Nx=8
XDC_22    vss   vss vss   vss npn13G2 Nx=8
XDC_23    vss   vss vss   vss npn13G2 Nx=8
XDC_24    vss   vss vss   vss npn13G2 Nx=8


.ends kw_bjt_array
