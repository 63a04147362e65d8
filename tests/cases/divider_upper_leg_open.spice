* ==============================================================================
* divider_upper_leg_open.spice : regulator with divider unit 1 open
* ==============================================================================
* A case netlist written by the project for the divider_open and overvoltage
* peak benches, never part of the product. It is the regulator of
* cells/regulator.spice with the divider that scripts/divider_netlist.py
* writes, less the first unit of the upper leg (xr1), so the string is open
* between vpgm and s384. Written by scripts/divider_netlist.py with the
* divider.

.subckt regulator vpgm vref en enb level0 level0b level1 level1b trial trialb
+                 above over vcc gnd

xcomparator  fb vref en enb above vcc gnd comparator
xdivider     vpgm fb level0 level0b level1 level1b trial trialb vcc gnd divider_unit1_open
xovervoltage vpgm en enb level0 level0b level1 level1b over vcc gnd overvoltage

.ends regulator

.subckt divider_unit1_open vpgm fb level0 level0b level1 level1b trial trialb vcc gnd

* ------------------------------------------------------------------------------
* Unit string
* ------------------------------------------------------------------------------

* 385 equal units of about 1.55 kOhm, 598 kOhm in all. Taps:
*   tap92   92 units up  level 01, verify
*   tap68   68 units up  level 11, pulse plateau
*   tap66   66 units up  level 00, regulation
*   tap65   65 units up  level 00 with trial
*   tap56   56 units up  level 10, pulse peak
* With vref at 1.2 V these give 5.02, 6.79, 7.00, 7.11 and 8.25 V. Every body
* is on gnd.
* xr1 left out: the string is open between vpgm and s384
xr2    s384   s383   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr3    s383   s382   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr4    s382   s381   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr5    s381   s380   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr6    s380   s379   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr7    s379   s378   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr8    s378   s377   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr9    s377   s376   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr10   s376   s375   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr11   s375   s374   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr12   s374   s373   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr13   s373   s372   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr14   s372   s371   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr15   s371   s370   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr16   s370   s369   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr17   s369   s368   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr18   s368   s367   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr19   s367   s366   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr20   s366   s365   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr21   s365   s364   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr22   s364   s363   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr23   s363   s362   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr24   s362   s361   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr25   s361   s360   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr26   s360   s359   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr27   s359   s358   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr28   s358   s357   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr29   s357   s356   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr30   s356   s355   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr31   s355   s354   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr32   s354   s353   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr33   s353   s352   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr34   s352   s351   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr35   s351   s350   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr36   s350   s349   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr37   s349   s348   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr38   s348   s347   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr39   s347   s346   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr40   s346   s345   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr41   s345   s344   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr42   s344   s343   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr43   s343   s342   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr44   s342   s341   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr45   s341   s340   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr46   s340   s339   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr47   s339   s338   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr48   s338   s337   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr49   s337   s336   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr50   s336   s335   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr51   s335   s334   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr52   s334   s333   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr53   s333   s332   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr54   s332   s331   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr55   s331   s330   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr56   s330   s329   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr57   s329   s328   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr58   s328   s327   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr59   s327   s326   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr60   s326   s325   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr61   s325   s324   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr62   s324   s323   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr63   s323   s322   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr64   s322   s321   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr65   s321   s320   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr66   s320   s319   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr67   s319   s318   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr68   s318   s317   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr69   s317   s316   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr70   s316   s315   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr71   s315   s314   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr72   s314   s313   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr73   s313   s312   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr74   s312   s311   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr75   s311   s310   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr76   s310   s309   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr77   s309   s308   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr78   s308   s307   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr79   s307   s306   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr80   s306   s305   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr81   s305   s304   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr82   s304   s303   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr83   s303   s302   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr84   s302   s301   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr85   s301   s300   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr86   s300   s299   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr87   s299   s298   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr88   s298   s297   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr89   s297   s296   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr90   s296   s295   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr91   s295   s294   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr92   s294   s293   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr93   s293   s292   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr94   s292   s291   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr95   s291   s290   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr96   s290   s289   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr97   s289   s288   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr98   s288   s287   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr99   s287   s286   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr100  s286   s285   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr101  s285   s284   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr102  s284   s283   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr103  s283   s282   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr104  s282   s281   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr105  s281   s280   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr106  s280   s279   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr107  s279   s278   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr108  s278   s277   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr109  s277   s276   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr110  s276   s275   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr111  s275   s274   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr112  s274   s273   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr113  s273   s272   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr114  s272   s271   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr115  s271   s270   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr116  s270   s269   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr117  s269   s268   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr118  s268   s267   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr119  s267   s266   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr120  s266   s265   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr121  s265   s264   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr122  s264   s263   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr123  s263   s262   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr124  s262   s261   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr125  s261   s260   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr126  s260   s259   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr127  s259   s258   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr128  s258   s257   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr129  s257   s256   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr130  s256   s255   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr131  s255   s254   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr132  s254   s253   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr133  s253   s252   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr134  s252   s251   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr135  s251   s250   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr136  s250   s249   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr137  s249   s248   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr138  s248   s247   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr139  s247   s246   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr140  s246   s245   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr141  s245   s244   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr142  s244   s243   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr143  s243   s242   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr144  s242   s241   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr145  s241   s240   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr146  s240   s239   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr147  s239   s238   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr148  s238   s237   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr149  s237   s236   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr150  s236   s235   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr151  s235   s234   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr152  s234   s233   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr153  s233   s232   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr154  s232   s231   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr155  s231   s230   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr156  s230   s229   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr157  s229   s228   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr158  s228   s227   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr159  s227   s226   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr160  s226   s225   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr161  s225   s224   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr162  s224   s223   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr163  s223   s222   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr164  s222   s221   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr165  s221   s220   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr166  s220   s219   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr167  s219   s218   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr168  s218   s217   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr169  s217   s216   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr170  s216   s215   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr171  s215   s214   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr172  s214   s213   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr173  s213   s212   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr174  s212   s211   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr175  s211   s210   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr176  s210   s209   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr177  s209   s208   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr178  s208   s207   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr179  s207   s206   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr180  s206   s205   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr181  s205   s204   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr182  s204   s203   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr183  s203   s202   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr184  s202   s201   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr185  s201   s200   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr186  s200   s199   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr187  s199   s198   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr188  s198   s197   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr189  s197   s196   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr190  s196   s195   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr191  s195   s194   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr192  s194   s193   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr193  s193   s192   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr194  s192   s191   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr195  s191   s190   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr196  s190   s189   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr197  s189   s188   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr198  s188   s187   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr199  s187   s186   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr200  s186   s185   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr201  s185   s184   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr202  s184   s183   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr203  s183   s182   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr204  s182   s181   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr205  s181   s180   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr206  s180   s179   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr207  s179   s178   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr208  s178   s177   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr209  s177   s176   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr210  s176   s175   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr211  s175   s174   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr212  s174   s173   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr213  s173   s172   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr214  s172   s171   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr215  s171   s170   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr216  s170   s169   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr217  s169   s168   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr218  s168   s167   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr219  s167   s166   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr220  s166   s165   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr221  s165   s164   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr222  s164   s163   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr223  s163   s162   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr224  s162   s161   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr225  s161   s160   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr226  s160   s159   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr227  s159   s158   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr228  s158   s157   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr229  s157   s156   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr230  s156   s155   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr231  s155   s154   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr232  s154   s153   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr233  s153   s152   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr234  s152   s151   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr235  s151   s150   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr236  s150   s149   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr237  s149   s148   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr238  s148   s147   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr239  s147   s146   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr240  s146   s145   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr241  s145   s144   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr242  s144   s143   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr243  s143   s142   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr244  s142   s141   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr245  s141   s140   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr246  s140   s139   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr247  s139   s138   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr248  s138   s137   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr249  s137   s136   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr250  s136   s135   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr251  s135   s134   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr252  s134   s133   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr253  s133   s132   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr254  s132   s131   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr255  s131   s130   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr256  s130   s129   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr257  s129   s128   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr258  s128   s127   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr259  s127   s126   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr260  s126   s125   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr261  s125   s124   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr262  s124   s123   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr263  s123   s122   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr264  s122   s121   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr265  s121   s120   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr266  s120   s119   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr267  s119   s118   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr268  s118   s117   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr269  s117   s116   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr270  s116   s115   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr271  s115   s114   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr272  s114   s113   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr273  s113   s112   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr274  s112   s111   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr275  s111   s110   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr276  s110   s109   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr277  s109   s108   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr278  s108   s107   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr279  s107   s106   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr280  s106   s105   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr281  s105   s104   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr282  s104   s103   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr283  s103   s102   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr284  s102   s101   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr285  s101   s100   gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr286  s100   s99    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr287  s99    s98    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr288  s98    s97    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr289  s97    s96    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr290  s96    s95    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr291  s95    s94    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr292  s94    s93    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr293  s93    tap92  gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr294  tap92  s91    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr295  s91    s90    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr296  s90    s89    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr297  s89    s88    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr298  s88    s87    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr299  s87    s86    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr300  s86    s85    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr301  s85    s84    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr302  s84    s83    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr303  s83    s82    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr304  s82    s81    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr305  s81    s80    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr306  s80    s79    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr307  s79    s78    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr308  s78    s77    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr309  s77    s76    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr310  s76    s75    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr311  s75    s74    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr312  s74    s73    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr313  s73    s72    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr314  s72    s71    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr315  s71    s70    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr316  s70    s69    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr317  s69    tap68  gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr318  tap68  s67    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr319  s67    tap66  gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr320  tap66  tap65  gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr321  tap65  s64    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr322  s64    s63    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr323  s63    s62    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr324  s62    s61    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr325  s61    s60    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr326  s60    s59    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr327  s59    s58    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr328  s58    s57    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr329  s57    tap56  gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr330  tap56  s55    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr331  s55    s54    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr332  s54    s53    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr333  s53    s52    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr334  s52    s51    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr335  s51    s50    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr336  s50    s49    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr337  s49    s48    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr338  s48    s47    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr339  s47    s46    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr340  s46    s45    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr341  s45    s44    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr342  s44    s43    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr343  s43    s42    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr344  s42    s41    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr345  s41    s40    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr346  s40    s39    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr347  s39    s38    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr348  s38    s37    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr349  s37    s36    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr350  s36    s35    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr351  s35    s34    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr352  s34    s33    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr353  s33    s32    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr354  s32    s31    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr355  s31    s30    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr356  s30    s29    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr357  s29    s28    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr358  s28    s27    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr359  s27    s26    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr360  s26    s25    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr361  s25    s24    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr362  s24    s23    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr363  s23    s22    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr364  s22    s21    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr365  s21    s20    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr366  s20    s19    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr367  s19    s18    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr368  s18    s17    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr369  s17    s16    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr370  s16    s15    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr371  s15    s14    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr372  s14    s13    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr373  s13    s12    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr374  s12    s11    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr375  s11    s10    gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr376  s10    s9     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr377  s9     s8     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr378  s8     s7     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr379  s7     s6     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr380  s6     s5     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr381  s5     s4     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr382  s4     s3     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr383  s3     s2     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr384  s2     s1     gnd sky130_fd_pr__res_high_po w=1 l=3.7
xr385  s1     gnd    gnd sky130_fd_pr__res_high_po w=1 l=3.7

* ------------------------------------------------------------------------------
* Speed-up capacitors
* ------------------------------------------------------------------------------

* Each capacitor times its span of units is 60 pF at the bottom,
* raised above each held node by what that node's loads draw on a ramp (the
* comparator's input on tap66, and a fifth of the string's own), so every
* held node follows a ramp of vpgm at its share. tap65 and tap68 follow tap66 through one and two units; the
* regulator bench shows their latency. The top span is two capacitors in
* series with a floating middle node, so each holds at most half of vpgm even
* with the string open above s288. Bottom plates (c1, met3) face the lower
* node, and none is on tap66.
xc56_gnd  tap56   gnd     sky130_fd_pr__cap_mim_m3_1 w=23.15 l=23.15
xc66      tap66   tap56   sky130_fd_pr__cap_mim_m3_1 w=55.6 l=55.6
xc92      tap66   tap92   sky130_fd_pr__cap_mim_m3_1 w=39.2 l=39.2
xc190     s190    tap92   sky130_fd_pr__cap_mim_m3_1 w=20.95 l=20.95
xc288     s288    s190    sky130_fd_pr__cap_mim_m3_1 w=22.15 l=22.15
xctop1    topmid  vpgm    sky130_fd_pr__cap_mim_m3_1 w=33.55 l=33.55
xctop2    s288    topmid  sky130_fd_pr__cap_mim_m3_1 w=33.55 l=33.55

* ------------------------------------------------------------------------------
* Tap select
* ------------------------------------------------------------------------------

* one-hot tap selects, each a NOR of the level and trial lines
xmn00a  sel00    level1  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn00b  sel00    level0  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn00c  sel00    trial   gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp00a  p00a     level1  vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp00b  p00b     level0  p00a  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp00c  sel00    trial   p00b  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmntra  seltrial level1  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmntrb  seltrial level0  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmntrc  seltrial trialb  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmptra  ptra     level1  vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmptrb  ptrb     level0  ptra  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmptrc  seltrial trialb  ptrb  vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn01a  sel01    level1  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn01b  sel01    level0b gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp01a  p01      level1  vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp01b  sel01    level0b p01   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn10a  sel10    level1b gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn10b  sel10    level0  gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp10a  p10      level1b vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp10b  sel10    level0  p10   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn11a  sel11    level1b gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn11b  sel11    level0b gnd   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp11a  p11      level1b vcc   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp11b  sel11    level0b p11   vcc  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap switches at the comparator's input, where no DC current flows
xmsw92   fb      sel01    tap92  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw68   fb      sel11    tap68  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw66   fb      sel00    tap66  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw65   fb      seltrial tap65  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw56   fb      sel10    tap56  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_s384   s384   gnd 0.5f
cw_s383   s383   gnd 0.5f
cw_s382   s382   gnd 0.5f
cw_s381   s381   gnd 0.5f
cw_s380   s380   gnd 0.5f
cw_s379   s379   gnd 0.5f
cw_s378   s378   gnd 0.5f
cw_s377   s377   gnd 0.5f
cw_s376   s376   gnd 0.5f
cw_s375   s375   gnd 0.5f
cw_s374   s374   gnd 0.5f
cw_s373   s373   gnd 0.5f
cw_s372   s372   gnd 0.5f
cw_s371   s371   gnd 0.5f
cw_s370   s370   gnd 0.5f
cw_s369   s369   gnd 0.5f
cw_s368   s368   gnd 0.5f
cw_s367   s367   gnd 0.5f
cw_s366   s366   gnd 0.5f
cw_s365   s365   gnd 0.5f
cw_s364   s364   gnd 0.5f
cw_s363   s363   gnd 0.5f
cw_s362   s362   gnd 0.5f
cw_s361   s361   gnd 0.5f
cw_s360   s360   gnd 0.5f
cw_s359   s359   gnd 0.5f
cw_s358   s358   gnd 0.5f
cw_s357   s357   gnd 0.5f
cw_s356   s356   gnd 0.5f
cw_s355   s355   gnd 0.5f
cw_s354   s354   gnd 0.5f
cw_s353   s353   gnd 0.5f
cw_s352   s352   gnd 0.5f
cw_s351   s351   gnd 0.5f
cw_s350   s350   gnd 0.5f
cw_s349   s349   gnd 0.5f
cw_s348   s348   gnd 0.5f
cw_s347   s347   gnd 0.5f
cw_s346   s346   gnd 0.5f
cw_s345   s345   gnd 0.5f
cw_s344   s344   gnd 0.5f
cw_s343   s343   gnd 0.5f
cw_s342   s342   gnd 0.5f
cw_s341   s341   gnd 0.5f
cw_s340   s340   gnd 0.5f
cw_s339   s339   gnd 0.5f
cw_s338   s338   gnd 0.5f
cw_s337   s337   gnd 0.5f
cw_s336   s336   gnd 0.5f
cw_s335   s335   gnd 0.5f
cw_s334   s334   gnd 0.5f
cw_s333   s333   gnd 0.5f
cw_s332   s332   gnd 0.5f
cw_s331   s331   gnd 0.5f
cw_s330   s330   gnd 0.5f
cw_s329   s329   gnd 0.5f
cw_s328   s328   gnd 0.5f
cw_s327   s327   gnd 0.5f
cw_s326   s326   gnd 0.5f
cw_s325   s325   gnd 0.5f
cw_s324   s324   gnd 0.5f
cw_s323   s323   gnd 0.5f
cw_s322   s322   gnd 0.5f
cw_s321   s321   gnd 0.5f
cw_s320   s320   gnd 0.5f
cw_s319   s319   gnd 0.5f
cw_s318   s318   gnd 0.5f
cw_s317   s317   gnd 0.5f
cw_s316   s316   gnd 0.5f
cw_s315   s315   gnd 0.5f
cw_s314   s314   gnd 0.5f
cw_s313   s313   gnd 0.5f
cw_s312   s312   gnd 0.5f
cw_s311   s311   gnd 0.5f
cw_s310   s310   gnd 0.5f
cw_s309   s309   gnd 0.5f
cw_s308   s308   gnd 0.5f
cw_s307   s307   gnd 0.5f
cw_s306   s306   gnd 0.5f
cw_s305   s305   gnd 0.5f
cw_s304   s304   gnd 0.5f
cw_s303   s303   gnd 0.5f
cw_s302   s302   gnd 0.5f
cw_s301   s301   gnd 0.5f
cw_s300   s300   gnd 0.5f
cw_s299   s299   gnd 0.5f
cw_s298   s298   gnd 0.5f
cw_s297   s297   gnd 0.5f
cw_s296   s296   gnd 0.5f
cw_s295   s295   gnd 0.5f
cw_s294   s294   gnd 0.5f
cw_s293   s293   gnd 0.5f
cw_s292   s292   gnd 0.5f
cw_s291   s291   gnd 0.5f
cw_s290   s290   gnd 0.5f
cw_s289   s289   gnd 0.5f
cw_s288   s288   gnd 0.5f
cw_s287   s287   gnd 0.5f
cw_s286   s286   gnd 0.5f
cw_s285   s285   gnd 0.5f
cw_s284   s284   gnd 0.5f
cw_s283   s283   gnd 0.5f
cw_s282   s282   gnd 0.5f
cw_s281   s281   gnd 0.5f
cw_s280   s280   gnd 0.5f
cw_s279   s279   gnd 0.5f
cw_s278   s278   gnd 0.5f
cw_s277   s277   gnd 0.5f
cw_s276   s276   gnd 0.5f
cw_s275   s275   gnd 0.5f
cw_s274   s274   gnd 0.5f
cw_s273   s273   gnd 0.5f
cw_s272   s272   gnd 0.5f
cw_s271   s271   gnd 0.5f
cw_s270   s270   gnd 0.5f
cw_s269   s269   gnd 0.5f
cw_s268   s268   gnd 0.5f
cw_s267   s267   gnd 0.5f
cw_s266   s266   gnd 0.5f
cw_s265   s265   gnd 0.5f
cw_s264   s264   gnd 0.5f
cw_s263   s263   gnd 0.5f
cw_s262   s262   gnd 0.5f
cw_s261   s261   gnd 0.5f
cw_s260   s260   gnd 0.5f
cw_s259   s259   gnd 0.5f
cw_s258   s258   gnd 0.5f
cw_s257   s257   gnd 0.5f
cw_s256   s256   gnd 0.5f
cw_s255   s255   gnd 0.5f
cw_s254   s254   gnd 0.5f
cw_s253   s253   gnd 0.5f
cw_s252   s252   gnd 0.5f
cw_s251   s251   gnd 0.5f
cw_s250   s250   gnd 0.5f
cw_s249   s249   gnd 0.5f
cw_s248   s248   gnd 0.5f
cw_s247   s247   gnd 0.5f
cw_s246   s246   gnd 0.5f
cw_s245   s245   gnd 0.5f
cw_s244   s244   gnd 0.5f
cw_s243   s243   gnd 0.5f
cw_s242   s242   gnd 0.5f
cw_s241   s241   gnd 0.5f
cw_s240   s240   gnd 0.5f
cw_s239   s239   gnd 0.5f
cw_s238   s238   gnd 0.5f
cw_s237   s237   gnd 0.5f
cw_s236   s236   gnd 0.5f
cw_s235   s235   gnd 0.5f
cw_s234   s234   gnd 0.5f
cw_s233   s233   gnd 0.5f
cw_s232   s232   gnd 0.5f
cw_s231   s231   gnd 0.5f
cw_s230   s230   gnd 0.5f
cw_s229   s229   gnd 0.5f
cw_s228   s228   gnd 0.5f
cw_s227   s227   gnd 0.5f
cw_s226   s226   gnd 0.5f
cw_s225   s225   gnd 0.5f
cw_s224   s224   gnd 0.5f
cw_s223   s223   gnd 0.5f
cw_s222   s222   gnd 0.5f
cw_s221   s221   gnd 0.5f
cw_s220   s220   gnd 0.5f
cw_s219   s219   gnd 0.5f
cw_s218   s218   gnd 0.5f
cw_s217   s217   gnd 0.5f
cw_s216   s216   gnd 0.5f
cw_s215   s215   gnd 0.5f
cw_s214   s214   gnd 0.5f
cw_s213   s213   gnd 0.5f
cw_s212   s212   gnd 0.5f
cw_s211   s211   gnd 0.5f
cw_s210   s210   gnd 0.5f
cw_s209   s209   gnd 0.5f
cw_s208   s208   gnd 0.5f
cw_s207   s207   gnd 0.5f
cw_s206   s206   gnd 0.5f
cw_s205   s205   gnd 0.5f
cw_s204   s204   gnd 0.5f
cw_s203   s203   gnd 0.5f
cw_s202   s202   gnd 0.5f
cw_s201   s201   gnd 0.5f
cw_s200   s200   gnd 0.5f
cw_s199   s199   gnd 0.5f
cw_s198   s198   gnd 0.5f
cw_s197   s197   gnd 0.5f
cw_s196   s196   gnd 0.5f
cw_s195   s195   gnd 0.5f
cw_s194   s194   gnd 0.5f
cw_s193   s193   gnd 0.5f
cw_s192   s192   gnd 0.5f
cw_s191   s191   gnd 0.5f
* a bottom plate
cw_s190   s190   gnd 10.5f
cw_s189   s189   gnd 0.5f
cw_s188   s188   gnd 0.5f
cw_s187   s187   gnd 0.5f
cw_s186   s186   gnd 0.5f
cw_s185   s185   gnd 0.5f
cw_s184   s184   gnd 0.5f
cw_s183   s183   gnd 0.5f
cw_s182   s182   gnd 0.5f
cw_s181   s181   gnd 0.5f
cw_s180   s180   gnd 0.5f
cw_s179   s179   gnd 0.5f
cw_s178   s178   gnd 0.5f
cw_s177   s177   gnd 0.5f
cw_s176   s176   gnd 0.5f
cw_s175   s175   gnd 0.5f
cw_s174   s174   gnd 0.5f
cw_s173   s173   gnd 0.5f
cw_s172   s172   gnd 0.5f
cw_s171   s171   gnd 0.5f
cw_s170   s170   gnd 0.5f
cw_s169   s169   gnd 0.5f
cw_s168   s168   gnd 0.5f
cw_s167   s167   gnd 0.5f
cw_s166   s166   gnd 0.5f
cw_s165   s165   gnd 0.5f
cw_s164   s164   gnd 0.5f
cw_s163   s163   gnd 0.5f
cw_s162   s162   gnd 0.5f
cw_s161   s161   gnd 0.5f
cw_s160   s160   gnd 0.5f
cw_s159   s159   gnd 0.5f
cw_s158   s158   gnd 0.5f
cw_s157   s157   gnd 0.5f
cw_s156   s156   gnd 0.5f
cw_s155   s155   gnd 0.5f
cw_s154   s154   gnd 0.5f
cw_s153   s153   gnd 0.5f
cw_s152   s152   gnd 0.5f
cw_s151   s151   gnd 0.5f
cw_s150   s150   gnd 0.5f
cw_s149   s149   gnd 0.5f
cw_s148   s148   gnd 0.5f
cw_s147   s147   gnd 0.5f
cw_s146   s146   gnd 0.5f
cw_s145   s145   gnd 0.5f
cw_s144   s144   gnd 0.5f
cw_s143   s143   gnd 0.5f
cw_s142   s142   gnd 0.5f
cw_s141   s141   gnd 0.5f
cw_s140   s140   gnd 0.5f
cw_s139   s139   gnd 0.5f
cw_s138   s138   gnd 0.5f
cw_s137   s137   gnd 0.5f
cw_s136   s136   gnd 0.5f
cw_s135   s135   gnd 0.5f
cw_s134   s134   gnd 0.5f
cw_s133   s133   gnd 0.5f
cw_s132   s132   gnd 0.5f
cw_s131   s131   gnd 0.5f
cw_s130   s130   gnd 0.5f
cw_s129   s129   gnd 0.5f
cw_s128   s128   gnd 0.5f
cw_s127   s127   gnd 0.5f
cw_s126   s126   gnd 0.5f
cw_s125   s125   gnd 0.5f
cw_s124   s124   gnd 0.5f
cw_s123   s123   gnd 0.5f
cw_s122   s122   gnd 0.5f
cw_s121   s121   gnd 0.5f
cw_s120   s120   gnd 0.5f
cw_s119   s119   gnd 0.5f
cw_s118   s118   gnd 0.5f
cw_s117   s117   gnd 0.5f
cw_s116   s116   gnd 0.5f
cw_s115   s115   gnd 0.5f
cw_s114   s114   gnd 0.5f
cw_s113   s113   gnd 0.5f
cw_s112   s112   gnd 0.5f
cw_s111   s111   gnd 0.5f
cw_s110   s110   gnd 0.5f
cw_s109   s109   gnd 0.5f
cw_s108   s108   gnd 0.5f
cw_s107   s107   gnd 0.5f
cw_s106   s106   gnd 0.5f
cw_s105   s105   gnd 0.5f
cw_s104   s104   gnd 0.5f
cw_s103   s103   gnd 0.5f
cw_s102   s102   gnd 0.5f
cw_s101   s101   gnd 0.5f
cw_s100   s100   gnd 0.5f
cw_s99    s99    gnd 0.5f
cw_s98    s98    gnd 0.5f
cw_s97    s97    gnd 0.5f
cw_s96    s96    gnd 0.5f
cw_s95    s95    gnd 0.5f
cw_s94    s94    gnd 0.5f
cw_s93    s93    gnd 0.5f
* route to the switch and bottom plates
cw_tap92  tap92  gnd 30f
cw_s91    s91    gnd 0.5f
cw_s90    s90    gnd 0.5f
cw_s89    s89    gnd 0.5f
cw_s88    s88    gnd 0.5f
cw_s87    s87    gnd 0.5f
cw_s86    s86    gnd 0.5f
cw_s85    s85    gnd 0.5f
cw_s84    s84    gnd 0.5f
cw_s83    s83    gnd 0.5f
cw_s82    s82    gnd 0.5f
cw_s81    s81    gnd 0.5f
cw_s80    s80    gnd 0.5f
cw_s79    s79    gnd 0.5f
cw_s78    s78    gnd 0.5f
cw_s77    s77    gnd 0.5f
cw_s76    s76    gnd 0.5f
cw_s75    s75    gnd 0.5f
cw_s74    s74    gnd 0.5f
cw_s73    s73    gnd 0.5f
cw_s72    s72    gnd 0.5f
cw_s71    s71    gnd 0.5f
cw_s70    s70    gnd 0.5f
cw_s69    s69    gnd 0.5f
* route to the switch
cw_tap68  tap68  gnd 10f
cw_s67    s67    gnd 0.5f
* route to the switch
cw_tap66  tap66  gnd 10f
* route to the switch
cw_tap65  tap65  gnd 10f
cw_s64    s64    gnd 0.5f
cw_s63    s63    gnd 0.5f
cw_s62    s62    gnd 0.5f
cw_s61    s61    gnd 0.5f
cw_s60    s60    gnd 0.5f
cw_s59    s59    gnd 0.5f
cw_s58    s58    gnd 0.5f
cw_s57    s57    gnd 0.5f
* route to the switch and bottom plates
cw_tap56  tap56  gnd 20f
cw_s55    s55    gnd 0.5f
cw_s54    s54    gnd 0.5f
cw_s53    s53    gnd 0.5f
cw_s52    s52    gnd 0.5f
cw_s51    s51    gnd 0.5f
cw_s50    s50    gnd 0.5f
cw_s49    s49    gnd 0.5f
cw_s48    s48    gnd 0.5f
cw_s47    s47    gnd 0.5f
cw_s46    s46    gnd 0.5f
cw_s45    s45    gnd 0.5f
cw_s44    s44    gnd 0.5f
cw_s43    s43    gnd 0.5f
cw_s42    s42    gnd 0.5f
cw_s41    s41    gnd 0.5f
cw_s40    s40    gnd 0.5f
cw_s39    s39    gnd 0.5f
cw_s38    s38    gnd 0.5f
cw_s37    s37    gnd 0.5f
cw_s36    s36    gnd 0.5f
cw_s35    s35    gnd 0.5f
cw_s34    s34    gnd 0.5f
cw_s33    s33    gnd 0.5f
cw_s32    s32    gnd 0.5f
cw_s31    s31    gnd 0.5f
cw_s30    s30    gnd 0.5f
cw_s29    s29    gnd 0.5f
cw_s28    s28    gnd 0.5f
cw_s27    s27    gnd 0.5f
cw_s26    s26    gnd 0.5f
cw_s25    s25    gnd 0.5f
cw_s24    s24    gnd 0.5f
cw_s23    s23    gnd 0.5f
cw_s22    s22    gnd 0.5f
cw_s21    s21    gnd 0.5f
cw_s20    s20    gnd 0.5f
cw_s19    s19    gnd 0.5f
cw_s18    s18    gnd 0.5f
cw_s17    s17    gnd 0.5f
cw_s16    s16    gnd 0.5f
cw_s15    s15    gnd 0.5f
cw_s14    s14    gnd 0.5f
cw_s13    s13    gnd 0.5f
cw_s12    s12    gnd 0.5f
cw_s11    s11    gnd 0.5f
cw_s10    s10    gnd 0.5f
cw_s9     s9     gnd 0.5f
cw_s8     s8     gnd 0.5f
cw_s7     s7     gnd 0.5f
cw_s6     s6     gnd 0.5f
cw_s5     s5     gnd 0.5f
cw_s4     s4     gnd 0.5f
cw_s3     s3     gnd 0.5f
cw_s2     s2     gnd 0.5f
cw_s1     s1     gnd 0.5f
cw_topmid topmid gnd 5f
cw_fb     fb     gnd 10f
cw_sel00    sel00    gnd 2f
cw_seltrial seltrial gnd 2f
cw_sel01    sel01    gnd 2f
cw_sel10    sel10    gnd 2f
cw_sel11    sel11    gnd 2f
cw_p00a     p00a     gnd 0.5f
cw_p00b     p00b     gnd 0.5f
cw_ptra     ptra     gnd 0.5f
cw_ptrb     ptrb     gnd 0.5f
cw_p01      p01      gnd 0.5f
cw_p10      p10      gnd 0.5f
cw_p11      p11      gnd 0.5f

.ends divider_unit1_open
