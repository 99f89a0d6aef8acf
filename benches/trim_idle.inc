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
* power-up reset held through the operating point to start the comparator's output latch resolved
vtrimrst trimrst_src 0 pwl(0 0 1.5u 0 1.502u {vdd})
rtrimrst trimrst_src trimrst 1k
