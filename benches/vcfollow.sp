* vcfollow  Vc buffer following 0.4 to 1.2 V into the vcb load
* ----------------------------------------------------------------------------
* vcfollow.sp  Vc buffer follower, DC steps and large steps
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- load size
* Sixteen P1-like gates sized to the 60 pF vcb budget, about eight times the
* load that vcloop reads from the real units, so this is the harder case.
.param p1w  = 440
.param p1l  = 3
.param p1nf = 22
.param p1ad = {0.29*p1w*(p1nf+1)/(2*p1nf)}
.param p1pd = {(0.29+p1w/p1nf)*(p1nf+1)}
.param i1   = 20u

* ---------------------------------------------------------------- supplies
* vddb feeds the buffer and the ib mirror output, for the supply figure
vdd    vdd  0    {vdd}
vddb   vddb 0    {vdd}
vss    vss  0    0

* ---------------------------------------------------------------- bias feed
* PMOS mirror in place of the bias block output
iref   pref vss  10u
xpref  pref pref vdd  vdd  sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xpib   ib   pref vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87

* ---------------------------------------------------------------- stimulus
* 0.1 V steps every 10 us from 0.4 to 1.2 V, then a full step down and up
vvc    vcsrc vss pwl(0 0.4  20u 0.4  20.05u 0.5  30u 0.5  30.05u 0.6  40u 0.6
+                    40.05u 0.7  50u 0.7  50.05u 0.8  60u 0.8  60.05u 0.9
+                    70u 0.9  70.05u 1.0  80u 1.0  80.05u 1.1  90u 1.1
+                    90.05u 1.2  100u 1.2  100.05u 0.4  120u 0.4  120.05u 1.2  140u 1.2)
rvc    vcsrc vc  1k

* ---------------------------------------------------------------- buffer
xbuf   vc   vcb  vcb  ib   vddb vss  vcbuf

* ---------------------------------------------------------------- vcb load
iz     vdd  z    {16*i1}
cz     z    vss  1u
xp1_1  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_2  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_3  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_4  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_5  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_6  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_7  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_8  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_9  vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_10 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_11 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_12 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_13 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_14 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_15 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}
xp1_16 vss  vcb  z    z    sky130_fd_pr__pfet_01v8_lvt w={p1w} l={p1l} nf={p1nf} ad={p1ad} as={p1ad} pd={p1pd} ps={p1pd}

* estimated wire load of the vcb line across the eight units
cwire  vcb  vss  3p

.control
set num_threads=1
save vcb vc vddb#branch
tran 10n 140u 0 20n

let err = abs(v(vcb) - v(vc))
let idd = -vddb#branch

* settled error at the end of each plateau
set worst = 0
foreach t_end 19.9u 29.9u 39.9u 49.9u 59.9u 69.9u 79.9u 89.9u 99.9u
  meas tran err_end find err at=$t_end
  if err_end > $worst
    set worst = $&err_end
  end
end
let follow_error_mv = $worst*1e3

* large steps, settling to 1 mV of the final vcb
meas tran t_20 when v(vcb)=0.56 rise=1 from=120u
meas tran t_80 when v(vcb)=1.04 rise=1 from=120u
meas tran final_down find v(vcb) at=119.9u
meas tran final_up find v(vcb) at=139.9u
let gap_down = abs(v(vcb) - final_down)
let gap_up = abs(v(vcb) - final_up)
meas tran settle_down when gap_down=1m cross=last from=100u to=120u
meas tran settle_up when gap_up=1m cross=last from=120u to=140u
let slew_v_us = 0.48/(t_80 - t_20)/1e6
let settle_us = max(settle_down - 100u, settle_up - 120u)*1e6

* supply, buffer and ib together
meas tran idd_avg avg idd from=80u to=100u
let idd_ua = idd_avg*1e6

echo "follow_error_mv = $&follow_error_mv"
echo "slew_v_us = $&slew_v_us"
echo "settle_us = $&settle_us"
echo "idd_ua = $&idd_ua"
.endc
.end
