* -----------------------------------------------------------------------------
* defect_cmp.spice  device sizes of the defect comparator
* -----------------------------------------------------------------------------
* Written by 'nevsize size' from spec/default.toml; edit the specification
* and size again instead of editing this file. Widths and lengths in um.
* The degeneration resistors are sky130_fd_pr__res_xhigh_po_0p35, given by
* their length.

* ---- input and reference pairs ----------------------------------------------
.param w_cin     = 20        l_cin     = 1
.param l_cres    = 800

* ---- tails, gain-stage load and blanking timer ------------------------------
.param w_ctail   = 5.65      l_ctail   = 2
.param w_cgload  = 1.5       w_ctimer  = 1
.param l_ctimer  = 3

* ---- load mirror and gain stage ---------------------------------------------
.param w_cload   = 40        l_cload   = 4
.param w_cgain   = 2         l_cgain   = 1

* ---- enable switches and pull-ups -------------------------------------------
.param w_cswitch = 1         l_cswitch = 0.5
.param w_cpull   = 0.42      l_cpull   = 0.5
.param w_cen     = 0.42      l_cen     = 20

* ---- inverter and output driver ---------------------------------------------
.param w_cinv    = 0.42      l_cinv    = 2
.param w_cdrive_p = 1         w_cdrive_n = 0.42
.param l_cdrive  = 0.5
