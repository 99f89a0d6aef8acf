* ota_fc: folded cascode OTA, pfet_01v8_lvt input pair, single-ended output
.subckt ota_fc VDD VSS INP INN OUT VBN VBP VCN VCP

* tail
* three bias units, 0.75 uA per input device
xtail tail VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 15 x 4 um, about 60 um2, for a 3 mV offset sigma
xinp foldl INP tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58
xinn foldr INN tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=4 ad=4.35 as=4.35 pd=30.58 ps=30.58

* folding sinks
* two and a half units each, leaving one unit in each folded branch
xsinkl foldl VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkr foldr VBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* n cascodes
* two cascode units per branch lower Vgs, which gives the sink below more Vds
xcasnl mirror VCN foldl VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasnr OUT VCN foldr VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* p cascode mirror
* unit devices, gates from the left cascode drain
xtopl topl mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopr topr mirror VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two cascode units here too, for the same reason as the n side
xcaspl mirror VCP topl VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcaspr OUT VCP topr VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
ctail tail VSS 2f
cfoldl foldl VSS 2f
cfoldr foldr VSS 2f
cmirror mirror VSS 2f
ctopl topl VSS 1f
ctopr topr VSS 1f
cout OUT VSS 2f
.ends
