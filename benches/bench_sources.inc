* Bench sources around the receiver for the small-signal testbenches
vdd vdd 0 {vdd}

* bench bias current
ib 0 ibsrc 20u
ribp ibsrc 0 100meg
ribs ibsrc ibias 1k
cib ibias 0 2p

* clock parked high, comparator idle
vclk clksrc 0 {vdd}
rclk clksrc clk 50

* logic outputs from bench sources
ven ensrc 0 0
ren ensrc cmp_en 1k
vsearch searchsrc 0 {vdd}
rsearch searchsrc search 1k
vt5 t5src 0 0
rt5 t5src t5 1k
vt4 t4src 0 0
rt4 t4src t4 1k
vt3 t3src 0 0
rt3 t3src t3 1k
vt2 t2src 0 0
rt2 t2src t2 1k
vt1 t1src 0 0
rt1 t1src t1 1k
vt0 t0src 0 0
rt0 t0src t0 1k

* bench photodiode
cpd pd 0 300f
rpd pd 0 10k
iph pd 0 dc 0 ac 1
