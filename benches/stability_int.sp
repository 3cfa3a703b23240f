integrator loop gain, Tian probe between otao and out

* SUPPLIES AND CONTROLS
.param iu={vdd < 3.1 ? 0.355u : (vdd > 3.5 ? 0.69u : 0.5u)}
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vclk clk 0 0
Vclkb clkb 0 {vdd}

* IPTAT STAND-IN
* The unit current follows Iptat over the corners (0.355, 0.5 and 0.69 uA at slow, tt and fast).
Ipg pg 0 {iu}
XPD pg pg avdd avdd sg13_hv_pmos w=6u l=66u

* BLOCKS
XREF avdd 0 en enb pg vcm vdump vcm_ref
XINT avdd 0 en enb pg rst rstb vcm sum otao out integrator
XCMP avdd 0 en enb clk clkb vcm out q qb comparator

* STEERING SOURCE ON SUM
XSU sd pg avdd avdd sg13_hv_pmos w=6u l=66u
XSC sum sc sd avdd sg13_hv_pmos w=2u l=1u
Vsc sc 0 {vdd-2.0}
Isink sum 0 {iu}
Csum sum 0 0.3p
Cout out 0 0.5p
Cq q 0 30f
Cqb qb 0 30f

* DC PATH
* 10 MOhm closes the loop at DC only. Its corner near 800 Hz is far below the crossover.
Rdc out sum 10meg

* TIAN PROBE
* Vi injects in series and Ii in shunt at otao. T = (Tv*Ti - 1)/(Tv + Ti + 2) combines the two runs.
Vi out otao dc 0 ac 0
Ii 0 otao dc 0 ac 0

.control
save v(out) v(otao) i(Vi) v(sum) v(vcm)
op
echo "vout_op = $&v(out)"
echo "vcm_op = $&v(vcm)"

alter Vi acmag=1
alter Ii acmag=0
ac dec 20 1 1g
let tv = -v(otao)/v(out)

alter Vi acmag=0
alter Ii acmag=1
ac dec 20 1 1g
let ti = -(1 + i(Vi))/i(Vi)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi
meas ac ugf_hz when tdb=0
meas ac phase_ugf_deg find tph at=ugf_hz
let pm = 180 + phase_ugf_deg
let gdc = tdb[0]
echo "dc_gain_db = $&gdc"
echo "pm_deg = $&pm"
.endc
.end
