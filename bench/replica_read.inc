* Read port of the strapped replica cell
* MR1 and MR2 on RBL_REP, and the two write access devices on their shared node
* X, as in netlist/bitcell.sp. The cell's other seven devices connect only to
* VDDA, VSS and their own VL and VR nodes, so they carry no current into RBL_REP
* or X and are left out of the benches that take this port.
.subckt replica_read RWL RBL VDDA VSS
XMAL VSS  VSS X VSS sg13_lv_nmos w=0.15u l=0.13u
XMAR VDDA VSS X VSS sg13_lv_nmos w=0.15u l=0.13u
XMR1 RBL VDDA X   VSS sg13_lv_nmos w=0.30u l=0.13u
XMR2 X   RWL  VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends replica_read
