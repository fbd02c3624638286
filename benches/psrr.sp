bgr_analog supply rejection
* ------------------------------------------------------------------------------
* psrr.sp   VREF and VO against VDD
* ------------------------------------------------------------------------------
.include $ROOT/ip/bgr_analog.spice
.include $ROOT/benches/fixture.spice

.param pcode=16 lcode=64 fcode=12

* ------------------------------------------------------------------------------
* Supply, enable, macro and load
* ------------------------------------------------------------------------------
vvdd vdd_s 0 dc {vdd} ac 1
rvdd vdd_s vdd 1
ren  vdd en_a 10k
xen  en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xdut vdd 0 en sense vref core_ok hot17 hot52
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_analog
xfix vdd vref sense load
+ p4 p3 p2 p1 p0 l6 l5 l4 l3 l2 l1 l0 f4 f3 f2 f1 f0 bgr_fixture
ccok core_ok 0 2f
ch17 hot17 0 2f
ch52 hot52 0 2f

.control
set num_threads=1
* Gmin and source stepping fail on this macro, and the default 10 us
* transient fallback ends before CORE_OK and the VTAP filter have settled.
optran 1 1 1 100n 100u 0
save load vref xdut.vo

* ------------------------------------------------------------------------------
* LEVEL at nominal and at both ends
* ------------------------------------------------------------------------------
* The ends move the level tap's own resistance ahead of the VTAP filter.
foreach code 64 0 127
  alterparam lcode = $code
  reset
  op
  let vref_op = v(load)
  echo "vref_op_v = $&vref_op"
  ac dec 20 10 10meg
  let rej = -db(v(load))
  let vo_rej = -db(v(xdut.vo))
  meas ac psrr_1k_db find rej at=1k
  meas ac psrr_1m_db find rej at=1meg
  meas ac vo_psrr_1k_db find vo_rej at=1k
  meas ac vo_psrr_1m_db find vo_rej at=1meg

  * lowest rejection from 1 to 10 MHz and where it lies
  let hf_min = 1000
  let hf_freq = 0
  let k = 0
  while k < length(frequency)
    let fk = real(frequency[k])
    if fk >= 1e6
      if fk <= 10e6
        if rej[k] < hf_min
          let hf_min = rej[k]
          let hf_freq = fk/1e6
        end
      end
    end
    let k = k + 1
  end
  echo "psrr_min_hf_db = $&hf_min"
  echo "psrr_min_hf_mhz = $&hf_freq"
  wrdata psrr_level{$code}.txt rej vo_rej
end
.endc
.end
