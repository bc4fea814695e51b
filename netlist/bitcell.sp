* 11T half-select-free bit cell
* Sizes are a first cut at minimum pitch. Write 0 is never a fight (the left
* pull-up is cut off), so the access devices only need to beat leakage.

.subckt bitcell WL VVSS WLA WLB RBL VDDA VSS

* storage inverters
* pull-ups at 0.3 um length halve their off current; a longer NMOS would
* leak more in this kit (reverse short-channel effect), so the pull-downs stay short
XMPL Q  QB VL VDDA sg13_lv_pmos w=0.15u l=0.30u
XMNL Q  QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPR QB Q  VR VDDA sg13_lv_pmos w=0.15u l=0.30u
XMNR QB Q  VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* column supply cut-off and row floating avoidance
* minimum width: they carry the pull-up current of one inverter only
XMP1 VL WLA VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP3 VR WLB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP2 VL WL  VR   VDDA sg13_lv_pmos w=0.15u l=0.13u

* write access
* minimum length: the X-node leakage in standby triples at 0.2 um
XMAL Q  WLA X VSS sg13_lv_nmos w=0.15u l=0.13u
XMAR QB WLB X VSS sg13_lv_nmos w=0.15u l=0.13u

* read buffer
* 0.3 um sets the read current that discharges RBL
XMR1 RBL QB X    VSS sg13_lv_nmos w=0.30u l=0.13u
XMR2 X   WL VVSS VSS sg13_lv_nmos w=0.30u l=0.13u

.ends bitcell


* Strapped replica cell: Q at VSS and QB at VDDA, so the read stack always
* conducts when RWL is high. The row lines WL and VVSS pass over it unconnected.
.subckt bitcell_replica RWL RBL VDDA VSS

* storage inverters, kept for the RBL junction and matching
XMPL VSS  VDDA VL VDDA sg13_lv_pmos w=0.15u l=0.30u
XMNL VSS  VDDA VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMPR VDDA VSS  VR VDDA sg13_lv_pmos w=0.15u l=0.30u
XMNR VDDA VSS  VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* cut-off devices with WLA, WLB and WL at VSS
XMP1 VL VSS VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP3 VR VSS VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMP2 VL VSS VR   VDDA sg13_lv_pmos w=0.15u l=0.13u

* write access, off
XMAL VSS  VSS X VSS sg13_lv_nmos w=0.15u l=0.13u
XMAR VDDA VSS X VSS sg13_lv_nmos w=0.15u l=0.13u

* read buffer, the same devices as the real cell, MR2 to true VSS
XMR1 RBL VDDA X   VSS sg13_lv_nmos w=0.30u l=0.13u
XMR2 X   RWL  VSS VSS sg13_lv_nmos w=0.30u l=0.13u

.ends bitcell_replica
