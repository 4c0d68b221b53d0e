CUNA CSC stage alone: small-signal gain at its reset operating point
* ------------------------------------------------------------------------------
* csc_block.sp  CSC gain at the reset operating point, block alone
* ------------------------------------------------------------------------------

* ---- Supply -------------------------------------------------------------------
VDD     vdd   0  {vdd}

* ---- Biases -------------------------------------------------------------------
* Load bias as cuna_bias makes it: a degenerated low-threshold NMOS diode at
* 2 uA, a fifteenth of the load
IBN     vdd   vbn  2u
XMBN    vbn   vbn  sbn  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  nf=1  ad=1.16  as=1.16  pd=8.6  ps=8.6
XRBN    sbn   0    0    sky130_fd_pr__res_high_po  w=0.69  l=214

* Cascode bias: 300 kohm from vdd and a low-threshold PMOS diode at 1 uA,
* at M2's current density
XRCS    vdd   vcs  0    sky130_fd_pr__res_high_po  w=0.35  l=328
XMCS    vcasp vcasp vcs vdd  sky130_fd_pr__pfet_01v8_lvt  w=2.4  l=1  nf=1  ad=0.7  as=0.7  pd=5.4  ps=5.4
ICS     vcasp 0    1u

* Clamp open through the integration (shr_n high), its gate near the clamp
* level
VCLP    vclp  0    {0.417*vdd}

* ---- Input --------------------------------------------------------------------
* The 0.5 pF detector, held through 1 Gohm from a source that the search
* below sets
VSET    set   0    1.1
RSET    set   in   1g
CDET    in    0    0.5p
IAC     in    0    dc 0 ac 1

* ---- Stage and load -----------------------------------------------------------
* The CDS stage's C1 and its input switch on out
XDUT    in out vcasp vbn vclp vdd vdd 0  cuna_csc
CLOAD   out   0    2.3p

.control
set num_threads=1
save in out vbn xdut.d1

* ---- Reset operating point ----------------------------------------------------
* During reset the load is diode-connected, so the output sits at the load's
* gate level. Bisection on the input level finds it; the output falls as the
* input rises.
op
set target = "$&v(vbn)"
setplot const
let low = 0.2
let high = $target + 1.4
let count = 0
while count < 40
  let middle = (low + high)/2
  alter @vset[dc] = $&middle
  op
  set level = "$&v(out)"
  setplot const
  if $level > $target
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end

* ---- Gain ---------------------------------------------------------------------
op
set vin = "$&v(in)"
set vout = "$&v(out)"
ac lin 1 1k 1k
let g = mag(v(out)/v(in))
let m = mag(v(xdut.d1)/v(in))
set gain_value = "$&g"
set miller_value = "$&m"
setplot const
let in_v = $vin
let out_v = $vout
let gain = $gain_value
let miller = $miller_value
print in_v out_v gain miller
.endc

.end
