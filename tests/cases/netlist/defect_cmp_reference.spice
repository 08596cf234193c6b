* -----------------------------------------------------------------------------
* defect_cmp_reference.spice  hand-written defect_cmp for the schematic check
* -----------------------------------------------------------------------------
* Sizes are given by the parameter names of the cell's parameter file. The
* schematic test compares connectivity up to the renaming of internal nets.
.subckt defect_cmp INP INN REFP REFN OUT EN NBIAS VDD VSS

* ---- enable inverter --------------------------------------------------------
XEP ENB EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cen L=l_cen
XEN ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cen L=l_cen

* ---- input pair, body at its own tail T1 ------------------------------------
XM1 B INP S1 T1 sky130_fd_pr__nfet_g5v0d10v5 W=w_cin L=l_cin
XM2 A INN S2 T1 sky130_fd_pr__nfet_g5v0d10v5 W=w_cin L=l_cin
XR1 S1 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cres
XR2 S2 T1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cres
XS1 T1 EN F1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cswitch L=l_cswitch
XT1 F1 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_ctail L=l_ctail

* ---- reference pair, body at its own tail T2 --------------------------------
XM3 B REFN S3 T2 sky130_fd_pr__nfet_g5v0d10v5 W=w_cin L=l_cin
XM4 A REFP S4 T2 sky130_fd_pr__nfet_g5v0d10v5 W=w_cin L=l_cin
XR3 S3 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cres
XR4 S4 T2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=l_cres
XS2 T2 EN F2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cswitch L=l_cswitch
XT2 F2 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_ctail L=l_ctail

* ---- load mirror and power-down holds ---------------------------------------
XPA A A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cload L=l_cload
XPB B A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cload L=l_cload
XUA A EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cpull L=l_cpull
XUB B TB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cpull L=l_cpull

* ---- gain stage and X hold --------------------------------------------------
XG X B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cgain L=l_cgain
XS3 X EN F3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cswitch L=l_cswitch
XGL F3 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cgload L=l_ctail
XFB X Y F4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cpull L=l_cpull
XFL F4 NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cgload L=l_ctail
XXD X ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cpull L=l_cpull

* ---- inverter and output driver ---------------------------------------------
XIP Y X VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cinv L=l_cinv
XIN Y X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cinv L=l_cinv
XDP OUT Y VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cdrive_p L=l_cdrive
XDN OUT Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cdrive_n L=l_cdrive

* ---- blanking timer, XRP a replica of the mirror diode ----------------------
XTP T EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cpull L=l_cpull
XTS T EN TN VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cswitch L=l_cswitch
XTL TN NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_ctimer L=l_ctimer
XRP TB T VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=w_cload L=l_cload
XRN TB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=w_cpull L=l_cpull
.ends
