* trim idle: codes at 16 (zero offset), mux open, comparator in reset
vhi vhi 0 {vdd}
rci4 vhi ci4 1k
rci3 ci3 0 1k
rci2 ci2 0 1k
rci1 ci1 0 1k
rci0 ci0 0 1k
rcq4 vhi cq4 1k
rcq3 cq3 0 1k
rcq2 cq2 0 1k
rcq1 cq1 0 1k
rcq0 cq0 0 1k
rselq selq 0 1k
rswap swap 0 1k
rsample sample 0 1k
rstrobe strobe 0 1k
ccmp cmp 0 5f
* The comparator's output latch has no reset, and the operating point can leave it at its
* metastable middle, where the latch and its buffers draw about 3 uA until numerical noise
* tips it. Start it resolved, as any real power-up leaves it.
.ic v(xdut.cmpout)=0 v(xdut.xcmp.held)={vdd}
