sb_opamp open-loop gain, loop margins and supply current

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.options method=gear reltol=1e-4 rshunt=1e12
.include build/netlist/leaves.spice

* SUPPLIES AND REFERENCES
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
* The filter's virtual ground is a bleeder ratio of the outputs' common mode, so it scales with vdd.
Vvg vg 0 {vdd*0.25/1.2}

* BIAS
* Both op-amps take their bias currents and common-mode reference from sb_bias, as in the filter.
* The bias block has its own supply, so the supply current stays the op-amp's.
Vdd3 vdd3 0 {vdd}
Vbias_supply bias_supply 0 {vdd}
.include benches/bias_source.spice
Xbias ibias vdd3 por ibias1 ibias2 ib_m ib_comp ib_ramp vcm_f vcm_m vdd3 0 sb_bias
Rm_m ib_m vdd3 10k
Rm_c ib_comp vdd3 10k
Rm_r ib_ramp vdd3 10k

* DIFFERENTIAL LOOP, BROKEN AT THE INPUT GATES
* Each input is fed AC through 1 F and biased through 1 GH at the virtual ground plus half the
* difference of the outputs, so the loop is closed at DC only and differentially. vdrive adds a
* differential step inside that DC loop, so the input difference is vdrive less the output
* difference, and a DC sweep of it walks the output swing. Inputs that followed the outputs' common
* mode latched with both at the supply at ss, -40 C and 1.08 V.
X1 inp1 inn1 outp1 outn1 vcm_f ibias1 vdd1 0 sb_opamp
Cl1p outp1 0 2p
Cl1n outn1 0 2p
Ro1p outp1 vg 80k
Ro1n outn1 vg 80k
XCI1P outp1 fbn1 cap_cmim w=81.6e-6 l=81.6e-6 m=1
XCI1N outn1 fbp1 cap_cmim w=81.6e-6 l=81.6e-6 m=1
Ri1p fbp1 vg 60k
Ri1n fbn1 vg 60k
Bdrp dcp1 0 v = v(vg) + 0.5*(v(outn1) - v(outp1)) + 0.5*v(drive)
Bdrn dcn1 0 v = v(vg) + 0.5*(v(outp1) - v(outn1)) - 0.5*v(drive)
Vdrive drive 0 0
Lbp dcp1 inp1 1G
Lbn dcn1 inn1 1G
Vinj injp 0 0 ac 0.5
Einj injn 0 injp 0 -1
Cbp injp inp1 1
Cbn injn inn1 1

* COMMON-MODE LOOP, BROKEN AT THE ERROR AMPLIFIER GATE
* Same integrator and loads. The sense node keeps a dummy gate in place of ME1,
* which is biased through 1 GH from the sense node and fed AC through 1 F.
X2 inp2 inn2 outp2 outn2 vcm_f ibias2 vdd2 0 cms2 cmsg2 sb_opamp_cmcut
Cl2p outp2 0 2p
Cl2n outn2 0 2p
Ro2p outp2 vg 80k
Ro2n outn2 vg 80k
XCI2P outp2 inn2 cap_cmim w=81.6e-6 l=81.6e-6 m=1
XCI2N outn2 inp2 cap_cmim w=81.6e-6 l=81.6e-6 m=1
Ri2p inp2 vg 60k
Ri2n inn2 vg 60k
Bdr2p dc2p 0 v = v(vg) + 0.5*(v(outn2) - v(outp2))
Bdr2n dc2n 0 v = v(vg) + 0.5*(v(outp2) - v(outn2))
L2p dc2p inp2 1G
L2n dc2n inn2 1G
Lcut cms2 cmsg2 1G
Vcinj cinj 0 0 ac 1
Ccut cinj cmsg2 1

* START-UP HINTS
* Without these the operating point falls back to a transient op, which the
* 1 GH chokes leave far from DC.
.nodeset v(outp1)=0.45 v(outn1)=0.45 v(inp1)=0.25 v(inn1)=0.25 v(x1.o1p)=0.35 v(x1.o1n)=0.35
+ v(x1.tail)=0.75 v(x1.cmfb)=0.4 v(x1.cms)=0.45 v(x1.etail)=0.85 v(ibias1)=0.6
.nodeset v(outp2)=0.45 v(outn2)=0.45 v(inp2)=0.25 v(inn2)=0.25 v(x2.o1p)=0.35 v(x2.o1n)=0.35
+ v(x2.tail)=0.75 v(x2.cmfb)=0.4 v(cms2)=0.45 v(cmsg2)=0.45 v(x2.etail)=0.85 v(ibias2)=0.6

* CMFB BREAK COPY
* Copy of the sb_opamp netlist with the ME1 gate on its own port, made from the
* schematic's netlist. Remake it whenever the schematic changes.
.subckt sb_opamp_cmcut inp inn outp outn vcm ibias vdd vss cms cmsg
XM0 ibias ibias vdd vdd sg13_lv_pmos w=8.0u l=1.0u ng=1 m=1
XM5 tail ibias vdd vdd sg13_lv_pmos w=40.0u l=1.0u ng=5 m=1
XM7P outp ibias vdd vdd sg13_lv_pmos w=64.0u l=1.0u ng=8 m=1
XM7N outn ibias vdd vdd sg13_lv_pmos w=64.0u l=1.0u ng=8 m=1
XME5 etail ibias vdd vdd sg13_lv_pmos w=8.0u l=1.0u ng=1 m=1
XM1 o1p inp tail tail sg13_lv_pmos w=45.0u l=1.5u ng=6 m=1
XM2 o1n inn tail tail sg13_lv_pmos w=45.0u l=1.5u ng=6 m=1
XM3F o1p nbias vss vss sg13_lv_nmos w=12.0u l=2.0u ng=3 m=1
XM4F o1n nbias vss vss sg13_lv_nmos w=12.0u l=2.0u ng=3 m=1
XM3C o1p cmfb vss vss sg13_lv_nmos w=8.0u l=2.0u ng=2 m=1
XM4C o1n cmfb vss vss sg13_lv_nmos w=8.0u l=2.0u ng=2 m=1
XMB1 nbias nbias vss vss sg13_lv_nmos w=4.0u l=2.0u ng=1 m=1
XMB2 nbias ibias vdd vdd sg13_lv_pmos w=3.6u l=1.0u ng=1 m=1
XMXP o1p o1n vss vss sg13_lv_nmos w=0.85u l=3.0u ng=1 m=1
XMXN o1n o1p vss vss sg13_lv_nmos w=0.85u l=3.0u ng=1 m=1
XM6P outp o1p vss vss sg13_lv_nmos w=36.0u l=1.5u ng=6 m=1
XM6N outn o1n vss vss sg13_lv_nmos w=36.0u l=1.5u ng=6 m=1
XME1 cmfb cmsg etail etail sg13_lv_pmos w=8.0u l=1.0u ng=2 m=1
XMD etail cms etail etail sg13_lv_pmos w=8.0u l=1.0u ng=2 m=1
XME2 cmr vcm etail etail sg13_lv_pmos w=8.0u l=1.0u ng=2 m=1
XME3 cmfb cmfb vss vss sg13_lv_nmos w=4.0u l=2.0u ng=1 m=1
XME4 cmr cmr vss vss sg13_lv_nmos w=4.0u l=2.0u ng=1 m=1
XRZP o1p zp vss rppd w=0.5e-6 l=4.5e-6 m=1 b=0
XRZN o1n zn vss rppd w=0.5e-6 l=4.5e-6 m=1 b=0
XCCP zp outp cap_cmim w=31.0e-6 l=35.0e-6 m=1
XCCN zn outn cap_cmim w=31.0e-6 l=35.0e-6 m=1
XRSP outp cms vss rhigh w=0.5e-6 l=120.0e-6 m=1 b=0
XRSN outn cms vss rhigh w=0.5e-6 l=120.0e-6 m=1 b=0
XCSP outp cms cap_cmim w=14.0e-6 l=14.0e-6 m=1
XCSN outn cms cap_cmim w=14.0e-6 l=14.0e-6 m=1
XCP_IBIAS ibias vss cparasitic C=3f
XCP_TAIL tail vss cparasitic C=3f
XCP_O1P o1p vss cparasitic C=3f
XCP_O1N o1n vss cparasitic C=3f
XCP_ZP zp vss cparasitic C=2f
XCP_ZN zn vss cparasitic C=2f
XCP_OUTP outp vss cparasitic C=5f
XCP_OUTN outn vss cparasitic C=5f
XCP_CMS cms vss cparasitic C=2f
XCP_ETAIL etail vss cparasitic C=2f
XCP_CMFB cmfb vss cparasitic C=3f
XCP_CMR cmr vss cparasitic C=1f
XCP_NBIAS nbias vss cparasitic C=2f
.ends

.control
set num_threads=1
save v(outp1) v(outn1) i(vdd1) v(inp1) v(inn1) v(fbp1) v(fbn1) v(cms2) v(cmsg2)

* supply current and output common mode
op
let idd = -i(vdd1)*1e6
let outcm = (v(outp1)+v(outn1))/2
if abs(outcm - 0.45) > 0.2
  echo operating point failed
  quit 1
end
let offset = 1e3*(v(inp1) - v(inn1))
echo opamp_idd_ua = $&idd
echo opamp_out_cm_v = $&outcm
echo opamp_offset_mv = $&offset

* transfer over the output swing
* The input difference is read against the output difference, less the offset, and its
* departure from the straight line of the gain at zero output is the input-referred error.
dc vdrive -0.3 0.3 0.005
let vod = v(outp1) - v(outn1)
let vid = v(inp1) - v(inn1)
let slope = deriv(vod)/deriv(vid)
let at_zero = -1
let at_pos = -1
let at_neg = -1
let vid_zero = -1
let vid_pos = -1
let vid_neg = -1
meas dc at_zero find slope when vod=0 > meas.log
meas dc at_pos find slope when vod=0.25 > meas.log
meas dc at_neg find slope when vod=-0.25 > meas.log
meas dc vid_zero find vid when vod=0 > meas.log
meas dc vid_pos find vid when vod=0.25 > meas.log
meas dc vid_neg find vid when vod=-0.25 > meas.log
if at_zero <= 0 | at_pos <= 0 | at_neg <= 0 | vid_zero = -1 | vid_pos = -1 | vid_neg = -1
  echo the output did not reach +-0.25 V
  quit 1
end
let dc_gain = db(at_zero)
let gain_pos = db(at_pos)
let gain_neg = db(at_neg)
let compression = min(gain_pos, gain_neg) - dc_gain
let error_pos = 1e6*(vid_pos - vid_zero - 0.25/at_zero)
let error_neg = 1e6*(vid_neg - vid_zero + 0.25/at_zero)
echo opamp_dc_gain_db = $&dc_gain
echo opamp_gain_pos_db = $&gain_pos
echo opamp_gain_neg_db = $&gain_neg
echo opamp_compression_db = $&compression
echo opamp_error_pos_uv = $&error_pos
echo opamp_error_neg_uv = $&error_neg

* differential gain and loop
ac dec 40 1 1e9
* meas prints its own name = value lines, so they go to a file, and each
* result starts at a value no measure returns so that a failure is caught
let gaindb = -1
let ugf = -1
let phu = 1e9
let cmugf = -1
let cmphu = 1e9
let vid = v(inp1)-v(inn1)
let gain = db((v(outp1)-v(outn1))/vid)
let loop = -(v(fbp1)-v(fbn1))/vid
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac gaindb find gain at=10 > meas.log
meas ac ugf when loopdb=0 fall=1 > meas.log
meas ac phu find loopph at=ugf > meas.log
let gbw = ugf/1e6
let pm = 180+phu
* cph can unwrap a whole turn away from the low-frequency phase
if pm > 180
  let pm = pm - 360
end
if pm < -180
  let pm = pm + 360
end

* common-mode loop
let cmloop = -v(cms2)/v(cmsg2)
let cmdb = db(cmloop)
let cmph = 180/pi*cph(cmloop)
meas ac cmugf when cmdb=0 fall=1 > meas.log
meas ac cmphu find cmph at=cmugf > meas.log
let cmpm = 180+cmphu
if cmpm > 180
  let cmpm = cmpm - 360
end
if cmpm < -180
  let cmpm = cmpm + 360
end
if gaindb < 0 | ugf < 0 | phu > 1e8 | cmugf < 0 | cmphu > 1e8
  echo a measure failed
  quit 1
end
echo opamp_gain_db = $&gaindb
echo opamp_gbw_mhz = $&gbw
echo opamp_pm_deg = $&pm
echo opamp_cm_pm_deg = $&cmpm
.endc
.end
