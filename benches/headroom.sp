DAC headroom at the N = 16 code
.include ../cells/ilcm_analog.spice

* Vdsat is the device's own operating-point value (vdss of the PSP model), saved during the run, and each margin is
* |Vds| less vdss, averaged over the last 10 ns. The trim and code are chosen here at the corner. A first run at
* TRIM 10 and code 128 gives the frequency, the current for 1.6 GHz is taken from it with f near I^0.7, and each
* later run moves the estimate by the slope between the last two runs, until it lands within 0.5% or after four
* runs. The trim is the one that puts that current nearest code 128, with unit current proportional to 5.5 + TRIM.
* The dividers start stopped, as the controller leaves them before a search.

.param trim=10 code=128 ring_start={min(0.9, vdd-0.25)}

* supply, bias and reference
vsupply vdd 0 {vdd}
iibias vdd ibias 20u
rref refsrc ref 50
vref refsrc 0 pulse(0 {vdd} 2n 70p 70p 4.93n 10n)
ren ensrc en 1k
ven ensrc 0 {vdd}
rdiv divsrc div_en 1k
vdiv divsrc 0 pwl(0 0 1n 0 1.07n {vdd})
rinj injsrc inj_en 1k
vinj injsrc 0 0

* trim and code pins
rtrim0 trim0src trim0 1k
vtrim0 trim0src 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
rtrim1 trim1src trim1 1k
vtrim1 trim1src 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
rtrim2 trim2src trim2 1k
vtrim2 trim2src 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
rtrim3 trim3src trim3 1k
vtrim3 trim3src 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
rcode0 code0src code0 1k
vcode0 code0src 0 {vdd*(floor(code/1)-2*floor(code/2))}
rcode1 code1src code1 1k
vcode1 code1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
rcode2 code2src code2 1k
vcode2 code2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
rcode3 code3src code3 1k
vcode3 code3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
rcode4 code4src code4 1k
vcode4 code4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
rcode5 code5src code5 1k
vcode5 code5src 0 {vdd*(floor(code/32)-2*floor(code/64))}
rcode6 code6src code6 1k
vcode6 code6src 0 {vdd*(floor(code/64)-2*floor(code/128))}
rcode7 code7src code7 1k
vcode7 code7src 0 {vdd*(floor(code/128)-2*floor(code/256))}

* IP with its output load
xip vdd 0 ibias ref en trim0 trim1 trim2 trim3 code0 code1 code2 code3 code4 code5 code6 code7 inj_en div_en
+ clkout cnt_clk vring n0 n1 n2 n3 n4 ilcm_analog
xload clkout 0 cap_cmim w=5.77u l=5.77u

* start the ring on a running pattern
.ic v(vring)={ring_start} v(n0)=0 v(n1)={ring_start} v(n2)=0 v(n3)={ring_start} v(n4)={ring_start/2}

.save v(vdd) v(vring) v(n2) i(vsupply) v(xip.xcore.xdac.src_b) v(xip.xcore.xdac.src_0) v(xip.xcore.xdac.src_1)
+ v(xip.xcore.xdac.src_2) v(xip.xcore.xdac.src_3) v(xip.xcore.xdac.src_4) v(xip.xcore.xdac.src_5)
+ v(xip.xcore.xdac.src_6) v(xip.xcore.xdac.src_7)
+ @n.xip.xcore.xdac.xcb.nsg13_lv_pmos[vdss] @n.xip.xcore.xdac.xc0.nsg13_lv_pmos[vdss]
+ @n.xip.xcore.xdac.xc1.nsg13_lv_pmos[vdss] @n.xip.xcore.xdac.xc2.nsg13_lv_pmos[vdss]
+ @n.xip.xcore.xdac.xc3.nsg13_lv_pmos[vdss] @n.xip.xcore.xdac.xc4.nsg13_lv_pmos[vdss]
+ @n.xip.xcore.xdac.xc5.nsg13_lv_pmos[vdss] @n.xip.xcore.xdac.xc6.nsg13_lv_pmos[vdss]
+ @n.xip.xcore.xdac.xc7.nsg13_lv_pmos[vdss] @n.xip.xcore.xdac.xsb.nsg13_lv_pmos[vdss]
+ @n.xip.xcore.xdac.xs7a.nsg13_lv_pmos[vdss] @n.xip.xcore.xdac.xcb.nsg13_lv_pmos[vsat]

.control
set noprintop
let target = 1.6e9
let offset = 5.5
let trim_now = 10
let code_now = 128
let units_now = (offset + trim_now)*(384 + code_now)
let units_last = 0
let freq_last = 0
let runs = 0
let done = 0

* search the N = 16 point, at most four runs
while done eq 0
  alterparam trim = $&trim_now
  alterparam code = $&code_now
  reset
  tran 5p 22n 0 5p
  let runs = runs + 1

  * count node 2 rising edges over one reference period after 10 ns of settling
  let half = mean(v(vring))/2
  meas tran ta when v(n2)=$&half rise=1 td=10n
  meas tran tb when v(n2)=$&half rise=1 td=20n
  let edges = 0
  let wave = v(n2)
  let times = time
  let index = 1
  while index lt length(times)
    if times[index] gt ta
      if times[index] le tb
        if wave[index-1] lt half
          if wave[index] ge half
            let edges = edges + 1
          end
        end
      end
    end
    let index = index + 1
  end
  let freq = edges/(tb - ta)
  echo run $&runs: TRIM $&trim_now, code $&code_now, $&freq Hz

  * next estimate of the units for 1.6 GHz
  if runs eq 1
    let units_next = units_now*(target/freq)^(1/0.7)
  else
    let slope = ln(freq/freq_last)/ln(units_now/units_last)
    if slope lt 0.3
      let slope = 0.3
    end
    let units_next = units_now*(target/freq)^(1/slope)
  end
  let trim_next = floor(units_next/512 - offset + 0.5)
  if trim_next lt 0
    let trim_next = 0
  end
  if trim_next gt 15
    let trim_next = 15
  end
  let code_next = floor(units_next/(offset + trim_next) - 384 + 0.5)
  if code_next lt 0
    let code_next = 0
  end
  if code_next gt 255
    let code_next = 255
  end

  * stop within 0.5% of 1.6 GHz, or once the point can move no further
  if abs(freq/target - 1) lt 0.005
    let done = 1
  end
  let moved = abs(code_next - code_now) + abs(trim_next - trim_now)
  if moved eq 0
    let done = 1
  end
  if runs ge 4
    let done = 1
  end
  if done eq 0
    let units_last = units_now
    let freq_last = freq
    let trim_now = trim_next
    let code_now = code_next
    let units_now = (offset + trim_now)*(384 + code_now)
  end
end

* margins over the last 10 ns of the last run, units switched on only
let late = time gt 12n
let supply = mean(v(vdd)*late)/mean(late)
let vout = mean(v(vring)*late)/mean(late)
let cascode_margin = mean((v(xip.xcore.xdac.src_b) - v(vring) - @n.xip.xcore.xdac.xcb.nsg13_lv_pmos[vdss])*late)/mean(late)
* The model's own vsat is Vds less vdss with the device's sign taken care of, so it must agree with the base margin.
let model_margin = mean(@n.xip.xcore.xdac.xcb.nsg13_lv_pmos[vsat]*late)/mean(late)
let margin_check_mv = 1000*abs(cascode_margin - model_margin)
let source_margin = mean((v(vdd) - v(xip.xcore.xdac.src_b) - @n.xip.xcore.xdac.xsb.nsg13_lv_pmos[vdss])*late)/mean(late)
let source_margin_7 = mean((v(vdd) - v(xip.xcore.xdac.src_7) - @n.xip.xcore.xdac.xs7a.nsg13_lv_pmos[vdss])*late)/mean(late)
if code_now ge 128
  if source_margin_7 lt source_margin
    let source_margin = source_margin_7
  end
end
if floor(code_now/1) - 2*floor(code_now/2) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_0) - v(vring) - @n.xip.xcore.xdac.xc0.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/2) - 2*floor(code_now/4) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_1) - v(vring) - @n.xip.xcore.xdac.xc1.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/4) - 2*floor(code_now/8) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_2) - v(vring) - @n.xip.xcore.xdac.xc2.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/8) - 2*floor(code_now/16) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_3) - v(vring) - @n.xip.xcore.xdac.xc3.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/16) - 2*floor(code_now/32) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_4) - v(vring) - @n.xip.xcore.xdac.xc4.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/32) - 2*floor(code_now/64) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_5) - v(vring) - @n.xip.xcore.xdac.xc5.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/64) - 2*floor(code_now/128) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_6) - v(vring) - @n.xip.xcore.xdac.xc6.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
if floor(code_now/128) - 2*floor(code_now/256) gt 0.5
  let margin = mean((v(xip.xcore.xdac.src_7) - v(vring) - @n.xip.xcore.xdac.xc7.nsg13_lv_pmos[vdss])*late)/mean(late)
  if margin lt cascode_margin
    let cascode_margin = margin
  end
end
let cascode_margin_mv = 1000*cascode_margin
let source_margin_mv = 1000*source_margin
let freq_ghz = freq/1e9
let headroom_mv = 1000*(supply - vout)
let supply_mw = -1000*supply*mean(i(vsupply)*late)/mean(late)
let trim = trim_now
let code = code_now
print trim code freq_ghz headroom_mv supply_mw
print cascode_margin_mv
print source_margin_mv
print margin_check_mv
.endc
.end
