yamgmc off-vcm DC state and its transient
* ----------------------------------------------------------------------------
* offstate.sp  second DC state of the ladder, held or decayed
* ----------------------------------------------------------------------------
* The testbench is repeated here without benches/nodeset.inc, so that the
* operating point starts from guesses on the six ladder nodes alone and can
* reach the state off vcm that gmin and source stepping found before the
* nodesets were fitted over the crossings.
.include ../cells/yamgmc.spice
.include ../benches/code.sp

.param vcm=0.875 vc_start=0.73 iref_scale=1
.param n1_guess=0.875 n2_guess=0.875 n3_guess=0.875 kick=0
.param ic1p=0.875 ic1n=0.875 ic2p=0.875 ic2n=0.875 ic3p=0.875 ic3n=0.875

* Supplies and references
vsupply  vdd     0  {vdd}
vground  vss     0  0
vref     vcmsrc  0  {vcm}
rref     vcmsrc  vcm  1k
iiref    vdd     iref  {10u*iref_scale}
riref    vdd     iref  20meg
vvc      vcsrc   0  {vc_start}
rvc      vcsrc   vc  1k

* Input common-mode kick after 1 us
vincm    incm    vcmsrc  dc 0  pulse(0 {kick} 1u 10n 10n 200n 1)
vsp      sp      incm    dc 0
vsn      sn      incm    dc 0
rsp      sp      inp     500  noisy=0
rsn      sn      inn     500  noisy=0

* Capacitor code, static CMOS levels
vcode3   c3src  0  {code3*vdd}
vcode2   c2src  0  {code2*vdd}
vcode1   c1src  0  {code1*vdd}
vcode0   c0src  0  {code0*vdd}
rcode3   c3src  code3  1k
rcode2   c2src  code2  1k
rcode1   c1src  code1  1k
rcode0   c0src  code0  1k

xdut inp inn outp outn vc vcm iref code3 code2 code1 code0 vdd vss yamgmc
cloadp   outp  vss  0.5p
cloadn   outn  vss  0.5p

* The transient starts with the ladder nodes held at the state found by the
* operating point, since its own operating point need not reach that state
.ic v(xdut.n1p)={ic1p} v(xdut.n1n)={ic1n} v(xdut.n2p)={ic2p} v(xdut.n2n)={ic2n} v(outp)={ic3p} v(outn)={ic3n}

* Ladder guesses only
.nodeset v(xdut.n1p)={n1_guess} v(xdut.n1n)={n1_guess}
.nodeset v(xdut.n2p)={n2_guess} v(xdut.n2n)={n2_guess}
.nodeset v(outp)={n3_guess} v(outn)={n3_guess}

.save v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(outp) v(outn) v(vcm) v(incm)

.control
set num_threads=1

* Guesses: the ladder at vcm, and node 2 high with nodes 1 and 3 low
setplot const
compose n1_list values 0.875 0.76
compose n2_list values 0.875 0.98
compose n3_list values 0.875 0.76
compose vc_list values 0.73 0.81
compose kick_list values 0.02 -0.02
let found = 0
let held = 0
let v_index = 0
let g_index = 0
let k_index = 0
let op_worst = 0
let s1p = 0
let s1n = 0
let s2p = 0
let s2n = 0
let s3p = 0
let s3n = 0
let vcv = 0
let g1 = 0
let g2 = 0
let g3 = 0
let kv = 0
let op_cm1 = 0
let op_cm2 = 0
let op_cm3 = 0
let start_cm2 = 0
let cm2_02u = 0
let cm2_05u = 0
let cm2_1u = 0
let end_cm1 = 0
let end_cm2 = 0
let end_cm3 = 0

while v_index < length(vc_list)
  let g_index = 0
  while g_index < length(n2_list)
    setplot const
    let vcv = vc_list[v_index]
    let g1 = n1_list[g_index]
    let g2 = n2_list[g_index]
    let g3 = n3_list[g_index]
    alterparam vc_start = $&vcv
    alterparam n1_guess = $&g1
    alterparam n2_guess = $&g2
    alterparam n3_guess = $&g3
    alterparam kick = 0
    reset
    op
    let const.op_cm1 = 1000 * ((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
    let const.op_cm2 = 1000 * ((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
    let const.op_cm3 = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
    let const.s1p = v(xdut.n1p)
    let const.s1n = v(xdut.n1n)
    let const.s2p = v(xdut.n2p)
    let const.s2n = v(xdut.n2n)
    let const.s3p = v(outp)
    let const.s3n = v(outn)
    setplot const
    echo "operating point: vc, guesses of nodes 1 to 3, node common modes off vcm (mV)"
    print vcv g1 g2 g3 op_cm1 op_cm2 op_cm3
    let op_worst = abs(op_cm1)
    if abs(op_cm2) > op_worst
      let op_worst = abs(op_cm2)
    end
    if abs(op_cm3) > op_worst
      let op_worst = abs(op_cm3)
    end

    * Transient from this state
    if op_worst > 40
      let found = found + 1
      alterparam ic1p = $&s1p
      alterparam ic1n = $&s1n
      alterparam ic2p = $&s2p
      alterparam ic2n = $&s2n
      alterparam ic3p = $&s3p
      alterparam ic3n = $&s3n
      reset
      tran 10n 8u
      let cm1 = 1000 * ((v(xdut.n1p) + v(xdut.n1n)) / 2 - v(vcm))
      let cm2 = 1000 * ((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
      let cm3 = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
      meas tran start_cm2 find cm2 at=10n
      meas tran cm2_02u find cm2 at=0.2u
      meas tran cm2_05u find cm2 at=0.5u
      meas tran cm2_1u find cm2 at=1u
      meas tran end_cm1 find cm1 at=8u
      meas tran end_cm2 find cm2 at=8u
      meas tran end_cm3 find cm3 at=8u
      let const.start_cm2 = start_cm2
      let const.cm2_02u = cm2_02u
      let const.cm2_05u = cm2_05u
      let const.cm2_1u = cm2_1u
      let const.end_cm1 = end_cm1
      let const.end_cm2 = end_cm2
      let const.end_cm3 = end_cm3
      setplot const
      echo "transient from it: node 2 common mode at 10 ns, 0.2, 0.5 and 1 us, nodes 1 to 3 at 8 us (mV)"
      print start_cm2 cm2_02u cm2_05u cm2_1u end_cm1 end_cm2 end_cm3

      * A state that holds is kicked both ways through the input common mode
      if abs(end_cm2) > 40
        let held = held + 1
        let k_index = 0
        while k_index < length(kick_list)
          setplot const
          let kv = kick_list[k_index]
          alterparam kick = $&kv
          reset
          tran 10n 8u
          let cm2 = 1000 * ((v(xdut.n2p) + v(xdut.n2n)) / 2 - v(vcm))
          meas tran end_cm2 find cm2 at=8u
          let const.end_cm2 = end_cm2
          setplot const
          echo "kicked: kick (V), node 2 common mode at 8 us (mV)"
          print kv end_cm2
          let k_index = k_index + 1
        end
      end
    end
    setplot const
    let g_index = g_index + 1
  end
  let v_index = v_index + 1
end
setplot const
echo "operating points off vcm by more than 40 mV, and those that held"
print found held
.endc
.end
