input_select block testbench


vsupply vdd 0 dc {vdd}
vground vss 0 dc 0

* sel through 1 kohm, rising at 50 ns in the transient
vsel sel_source 0 dc 0 pulse(0 {vdd} 50n 1n 1n 1 2)
rsel sel_source sel 1k

* cmut elements
isig0 0 ele0 dc 0 ac 1
cmut0 ele0 0 44p
cpad0 ele0 0 1p
isig1 0 ele1 dc 0 ac 0
cmut1 ele1 0 44p
cpad1 ele1 0 1p

* tia input held at its dc level
vtia tia_source 0 dc 1 ac 0
rtia tia_in tia_source 20

* active mode
vpd pd 0 0
xdut ele0 ele1 tia_in sel pd vdd vss input_select

.control
set num_threads=1
set behavior = none
if $?ngbehavior
  set behavior = $ngbehavior
end
strcmp hsa_mode $behavior hsa
if $hsa_mode ne 0
  echo error: run with ngbehavior=hsa so that nf fingers bin by finger width
  quit 1
end

let f_iso = 35e6
let f_ron = 1e6
let c_element = 45e-12
let ron_worst = 0
let iso_worst = -1000
* results live in the const plot, so declare them before the first analysis
let ron_sel0 = 0
let ron_sel1 = 0
let iso_sel0 = 0
let iso_sel1 = 0
let cin_sel0 = 0
let cin_sel1 = 0
let ron_max = 0
let r = 0
let i_from0 = 0
let i_from1 = 0
let iso = 0
let y = 0
let t_sel = 0
compose levels values 0.8 0.95 1.1
let vdd_value = @vsupply[dc]

let k = 0
while k < 2
  let sel_value = k * vdd_value
  alter vsel dc = $&sel_value

  * on-resistance over the tia input window
  alter vtia acmag = 0
  if k = 0
    alter isig0 acmag = 1
    alter isig1 acmag = 0
  else
    alter isig0 acmag = 0
    alter isig1 acmag = 1
  end
  let ron_max = 0
  let j = 0
  while j < 3
    let level = levels[j]
    alter vtia dc = $&level
    ac lin 1 $&f_ron $&f_ron
    if k = 0
      let z = (v(ele0) - v(tia_in)) / (v(tia_in) / 20)
    else
      let z = (v(ele1) - v(tia_in)) / (v(tia_in) / 20)
    end
    let r = real(z)
    if r > ron_max
      let ron_max = r
    end
    let j = j + 1
  end
  if k = 0
    let ron_sel0 = ron_max
  else
    let ron_sel1 = ron_max
  end
  if ron_max > ron_worst
    let ron_worst = ron_max
  end

  * isolation at 1 v
  alter vtia dc = 1
  alter isig0 acmag = 1
  alter isig1 acmag = 0
  ac lin 1 $&f_iso $&f_iso
  let i_from0 = mag(v(tia_in)) / 20
  alter isig0 acmag = 0
  alter isig1 acmag = 1
  ac lin 1 $&f_iso $&f_iso
  let i_from1 = mag(v(tia_in)) / 20
  if k = 0
    let iso = 20 * log10(i_from1 / i_from0)
  else
    let iso = 20 * log10(i_from0 / i_from1)
  end
  if k = 0
    let iso_sel0 = iso
  else
    let iso_sel1 = iso
  end
  if iso > iso_worst
    let iso_worst = iso
  end

  * block capacitance at tia_in beyond the 45 pf element
  alter isig1 acmag = 0
  alter vtia acmag = 1
  ac lin 1 $&f_iso $&f_iso
  let y = (1 - v(tia_in)) / 20 / v(tia_in)
  if k = 0
    let cin_sel0 = 1e12 * (imag(y) / (2 * pi * f_iso) - c_element)
  else
    let cin_sel1 = 1e12 * (imag(y) / (2 * pi * f_iso) - c_element)
  end
  alter vtia acmag = 0
  let k = k + 1
end

* select delay, sel source edge to the slower switch gate
alter vsel dc = 0
tran 0.1n 150n
meas tran t_edge when v(sel_source)=$&vdd_value/2 rise=1
meas tran t_bar when v(xdut.g0)=$&vdd_value/2 fall=1
meas tran t_buf when v(xdut.g1)=$&vdd_value/2 rise=1
if t_buf > t_bar
  let t_sel = t_buf - t_edge
else
  let t_sel = t_bar - t_edge
end

let t_sel_ns = 1e9 * t_sel
echo ron_sel0_ohm = $&ron_sel0
echo ron_sel1_ohm = $&ron_sel1
echo ron_ohm = $&ron_worst
echo iso_sel0_db = $&iso_sel0
echo iso_sel1_db = $&iso_sel1
echo iso_db = $&iso_worst
echo cin_sel0_pf = $&cin_sel0
echo cin_sel1_pf = $&cin_sel1
echo t_select_ns = $&t_sel_ns
quit 0
.endc

.end
