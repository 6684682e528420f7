* ==== npf_switchbank.spice      4-path switch bank with series capacitors ====

.subckt npf_switchbank VSS VGB VCM PRE PREB ENB IN_P IN_N LO1 LO2 LO3 LO4 IP IM QP QM OP OM

* ------------------------------------------------------------------------------
* Series capacitors
* ------------------------------------------------------------------------------
XCSP  IN_P XP  cap_cmim w=25.8u l=25.8u         $ C_s 1 pF
XCSN  IN_N XN  cap_cmim w=25.8u l=25.8u

* ------------------------------------------------------------------------------
* Gate coupling
* ------------------------------------------------------------------------------
* The LO reaches each gate through C_c and rests at VGB through R_g.
* R_g (C_c + C_g) is 8 to 11 ns over the corners, short enough to settle
* within the wake-up. npf_core copies it in the gate charge compensation.
XCC1  LO1  G1  cap_cmim w=36.5u l=36.5u         $ C_c 2 pF, coupling about 0.93
XCC2  LO2  G2  cap_cmim w=36.5u l=36.5u
XCC3  LO3  G3  cap_cmim w=36.5u l=36.5u
XCC4  LO4  G4  cap_cmim w=36.5u l=36.5u
XRG1A G1   GM1 VSS rppd w=1u l=8.5u              $ R_g about 4.5 kohm in two halves
XRG1B GM1  VGB VSS rppd w=1u l=8.5u
XRG2A G2   GM2 VSS rppd w=1u l=8.5u
XRG2B GM2  VGB VSS rppd w=1u l=8.5u
XRG3A G3   GM3 VSS rppd w=1u l=8.5u
XRG3B GM3  VGB VSS rppd w=1u l=8.5u
XRG4A G4   GM4 VSS rppd w=1u l=8.5u
XRG4B GM4  VGB VSS rppd w=1u l=8.5u

* Gate clamps
* ENB empties the gates within about 6 ns of EN falling, so a quick
* re-enable starts them from VSS and the rising LO lines cannot lift VGB
* above VDD. Each clamp sits at the middle of R_g, where the LO swing is
* halved: a clamp on the gate itself would hold up to 1.8 V from gate to
* drain while the LO runs at ss, -40 C, 1.32 V, and would conduct
* backwards at the first LO falls after rest, when the gate dips to
* -0.8 V at ff_hot.
XMCL1  GM1 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMCL2  GM2 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMCL3  GM3 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMCL4  GM4 ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
* 64 um gives 15 ohm at ss_cold with VGB 0.2 V below the switch threshold.
XMI1P  XP  G1  IP  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI1N  XN  G1  IM  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI2P  XP  G2  QP  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI2N  XN  G2  QM  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI3P  XP  G3  IM  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI3N  XN  G3  IP  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI4P  XP  G4  QM  VSS sg13_lv_nmos w=64u l=0.13u ng=16
XMI4N  XN  G4  QP  VSS sg13_lv_nmos w=64u l=0.13u ng=16

* ------------------------------------------------------------------------------
* Output switches
* ------------------------------------------------------------------------------
XMO1P  OP  G1  IP  VSS sg13_lv_nmos w=8u l=0.13u ng=2   $ drives only the output stage's 0.1 pF; small to spare the LO load
XMO1N  OM  G1  IM  VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMO2P  OP  G2  QP  VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMO2N  OM  G2  QM  VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMO3P  OP  G3  IM  VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMO3N  OM  G3  IP  VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMO4P  OP  G4  QM  VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMO4N  OM  G4  QP  VSS sg13_lv_nmos w=8u l=0.13u ng=2

* ------------------------------------------------------------------------------
* Damping
* ------------------------------------------------------------------------------
XRDI  IP  IM  VSS rppd w=1u l=9.5u               $ R_d about 2.5 kohm
XRDQ  QP  QM  VSS rppd w=1u l=9.5u

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
XMPRIP  IP  PRE   VCM VSS sg13_lv_nmos w=20u l=0.13u ng=4   $ sized to pull 25 pF to VCM within Settle
XMPRIM  IM  PRE   VCM VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMPRQP  QP  PRE   VCM VSS sg13_lv_nmos w=20u l=0.13u ng=4
XMPRQM  QM  PRE   VCM VSS sg13_lv_nmos w=20u l=0.13u ng=4
* The pMOS well sits on VCM, because the bank has no supply pin and its
* channel never leaves VCM by more than the baseband swing.
XMPPIP  IP  PREB  VCM VCM sg13_lv_pmos w=10u l=0.13u ng=2   $ keeps the gate low-ohmic near VCM at ss_cold
XMPPIM  IM  PREB  VCM VCM sg13_lv_pmos w=10u l=0.13u ng=2
XMPPQP  QP  PREB  VCM VCM sg13_lv_pmos w=10u l=0.13u ng=2
XMPPQM  QM  PREB  VCM VCM sg13_lv_pmos w=10u l=0.13u ng=2

.ends npf_switchbank
