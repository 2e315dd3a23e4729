preamplifier common-mode loop and operating point

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vref vref 0 {vref}
xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias

vin drive 0 dc 0
bp src_p 0 v=v(vcmt)+v(drive)/2
bn src_n 0 v=v(vcmt)-v(drive)/2
rsp src_p topp 100
rsn src_n topn 100

* stands for the array's top plate
xctp topp 0 cap_cmim w=58.9u l=58.9u
xctn topn 0 cap_cmim w=58.9u l=58.9u

* the latch has a supply of its own: at the operating point its nor latch
* sits at the metastable point and draws tens of uA, which is no part of the
* preamplifier's power
vset latch_set 0 0
vddl vddl 0 {vdd}
xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp
xlatch outp outn latch_set decision equalize vddl 0 latch

* common-mode test current into both outputs
iinjp 0 outp dc 0 ac 1
iinjn 0 outn dc 0 ac 1

* loop break: open at dc, and at 1 F it holds the common-mode control node
* still at ac, which removes the feedback from the output impedance
cbreak xpre.cmfb 0 1e-18

.control
op
let vcmt_v = v(vcmt)
echo "vcmt_v = $&vcmt_v"

* power; the vcmt buffer's tail is the one large branch of the bias cell
let preamp_power_uw = -vdd#branch * {vdd} * 1e6
let bias_power_uw = -vddb#branch * {vdd} * 1e6
let vcmt_buffer_power_uw = @n.xbias.xmb1.nsg13_lv_pmos[ids] * {vdd} * 1e6
let bias_core_power_uw = bias_power_uw - vcmt_buffer_power_uw
echo "preamp_power_uw = $&preamp_power_uw"
echo "bias_power_uw = $&bias_power_uw"
echo "vcmt_buffer_power_uw = $&vcmt_buffer_power_uw"
echo "bias_core_power_uw = $&bias_core_power_uw"

* load currents
let load_p_na = @n.xpre.xmdp.nsg13_lv_nmos[ids] * 1e9
let load_n_na = @n.xpre.xmdn.nsg13_lv_nmos[ids] * 1e9
echo "load_p_na = $&load_p_na"
echo "load_n_na = $&load_n_na"

* saturation margin vds - vdsat; psp reports both as magnitudes for either type.
* the equalizing switches and their timing are off here and are no amplifying devices
let sat_xmt1 = @n.xpre.xmt1.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmt1_mv = $&sat_xmt1"
let sat_xmt2 = @n.xpre.xmt2.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmt2_mv = $&sat_xmt2"
let sat_xmt3 = @n.xpre.xmt3.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmt3_mv = $&sat_xmt3"
let sat_xmt4 = @n.xpre.xmt4.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmt4_mv = $&sat_xmt4"
let sat_xmip = @n.xpre.xmip.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmip_mv = $&sat_xmip"
let sat_xmin = @n.xpre.xmin.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmin_mv = $&sat_xmin"
let sat_xmsp1 = @n.xpre.xmsp1.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmsp1_mv = $&sat_xmsp1"
let sat_xmsp2 = @n.xpre.xmsp2.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmsp2_mv = $&sat_xmsp2"
let sat_xmsp3 = @n.xpre.xmsp3.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmsp3_mv = $&sat_xmsp3"
let sat_xmsn1 = @n.xpre.xmsn1.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmsn1_mv = $&sat_xmsn1"
let sat_xmsn2 = @n.xpre.xmsn2.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmsn2_mv = $&sat_xmsn2"
let sat_xmsn3 = @n.xpre.xmsn3.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmsn3_mv = $&sat_xmsn3"
let sat_xmcp = @n.xpre.xmcp.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmcp_mv = $&sat_xmcp"
let sat_xmcn = @n.xpre.xmcn.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmcn_mv = $&sat_xmcn"
let sat_xmpcp = @n.xpre.xmpcp.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmpcp_mv = $&sat_xmpcp"
let sat_xmpcn = @n.xpre.xmpcn.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmpcn_mv = $&sat_xmpcn"
let sat_xmtp = @n.xpre.xmtp.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmtp_mv = $&sat_xmtp"
let sat_xmtn = @n.xpre.xmtn.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmtn_mv = $&sat_xmtn"
let sat_xmtcp = @n.xpre.xmtcp.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmtcp_mv = $&sat_xmtcp"
let sat_xmtcn = @n.xpre.xmtcn.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmtcn_mv = $&sat_xmtcn"
let sat_xmdp = @n.xpre.xmdp.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmdp_mv = $&sat_xmdp"
let sat_xmdn = @n.xpre.xmdn.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmdn_mv = $&sat_xmdn"
let sat_xmrs = @n.xpre.xmrs.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmrs_mv = $&sat_xmrs"
let sat_xmdr = @n.xpre.xmdr.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmdr_mv = $&sat_xmdr"
let sat_xmct = @n.xpre.xmct.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmct_mv = $&sat_xmct"
let sat_xmca = @n.xpre.xmca.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmca_mv = $&sat_xmca"
let sat_xmca2 = @n.xpre.xmca2.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmca2_mv = $&sat_xmca2"
let sat_xmcb = @n.xpre.xmcb.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmcb_mv = $&sat_xmcb"
let sat_xmcb2 = @n.xpre.xmcb2.nsg13_lv_nmos[vsat] * 1e3
echo "sat_xmcb2_mv = $&sat_xmcb2"
let sat_xmla = @n.xpre.xmla.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmla_mv = $&sat_xmla"
let sat_xmlb = @n.xpre.xmlb.nsg13_lv_pmos[vsat] * 1e3
echo "sat_xmlb_mv = $&sat_xmlb"
let sat_margin_mv = 1e6
foreach value sat_xmt1 sat_xmt2 sat_xmt3 sat_xmt4 sat_xmip sat_xmin sat_xmsp1 sat_xmsp2 sat_xmsp3 sat_xmsn1 sat_xmsn2 sat_xmsn3 sat_xmcp sat_xmcn sat_xmpcp sat_xmpcn sat_xmtp sat_xmtn sat_xmtcp sat_xmtcn sat_xmdp sat_xmdn sat_xmrs sat_xmdr sat_xmct sat_xmca sat_xmca2 sat_xmcb sat_xmcb2 sat_xmla sat_xmlb
  let candidate = $value
  if candidate < sat_margin_mv
    let sat_margin_mv = candidate
  end
end
echo "sat_margin_mv = $&sat_margin_mv"

* closed loop, then open; blackman gives t = z_open / z_closed - 1
ac dec 40 1k 10G
let z_closed = (v(outp) + v(outn)) / 2
alter cbreak 1
ac dec 40 1k 10G
let z_open = (v(outp) + v(outn)) / 2
let loop = z_open / ac1.z_closed - 1
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let phase_margin_deg = 180 + phase_at
let dc_loop_db = loop_db[0]
echo "loop_gain_db = $&dc_loop_db"
echo "crossover_hz = $&crossover"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
