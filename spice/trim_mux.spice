* trim_mux: samples the selected output and VREF onto matched hold capacitors
.subckt trim_mux VDD VSS OUTI OUTQ VREF SELQ SWAP SAMPLE CP CN

* control complements
xinvsample SAMPLE VSS VSS VDD VDD sampleb sky130_fd_sc_hd__inv_1
xinvselq SELQ VSS VSS VDD VDD selqb sky130_fd_sc_hd__inv_1
xinvswap SWAP VSS VSS VDD VDD swapb sky130_fd_sc_hd__inv_1

* path enables
* The VREF enables also use three-input gates, with one input grounded, so every
* path opens with the same gate delay.
xnorcpi sampleb SELQ SWAP VSS VSS VDD VDD encpi sky130_fd_sc_hd__nor3_1
xnorcpq sampleb selqb SWAP VSS VSS VDD VDD encpq sky130_fd_sc_hd__nor3_1
xnorcpr sampleb swapb VSS VSS VSS VDD VDD encpr sky130_fd_sc_hd__nor3_1
xnorcni sampleb SELQ swapb VSS VSS VDD VDD encni sky130_fd_sc_hd__nor3_1
xnorcnq sampleb selqb swapb VSS VSS VDD VDD encnq sky130_fd_sc_hd__nor3_1
xnorcnr sampleb SWAP VSS VSS VSS VDD VDD encnr sky130_fd_sc_hd__nor3_1
xinvcpi encpi VSS VSS VDD VDD encpib sky130_fd_sc_hd__inv_1
xinvcpq encpq VSS VSS VDD VDD encpqb sky130_fd_sc_hd__inv_1
xinvcpr encpr VSS VSS VDD VDD encprb sky130_fd_sc_hd__inv_1
xinvcni encni VSS VSS VDD VDD encnib sky130_fd_sc_hd__inv_1
xinvcnq encnq VSS VSS VDD VDD encnqb sky130_fd_sc_hd__inv_1
xinvcnr encnr VSS VSS VDD VDD encnrb sky130_fd_sc_hd__inv_1

* transmission gates onto CP
xtgcpin OUTI encpi CP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgcpip OUTI encpib CP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgcpqn OUTQ encpq CP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgcpqp OUTQ encpqb CP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgcprn VREF encpr CP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgcprp VREF encprb CP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transmission gates onto CN
xtgcnin OUTI encni CN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgcnip OUTI encnib CN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgcnqn OUTQ encnq CN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgcnqp OUTQ encnqb CN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgcnrn VREF encnr CN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgcnrp VREF encnrb CN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitors, 1 pF each against the input pair's kickback
xcholdp CP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcholdn CN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire loads
cwcp CP VSS 10f
cwcn CN VSS 10f
.ends
