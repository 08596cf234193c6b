* -----------------------------------------------------------------------------
* median3.spice  device sizes of median3 and its median cells
* -----------------------------------------------------------------------------
* Written by 'nevsize size' from spec/default.toml; edit the specification
* and size again instead of editing this file. Widths and lengths in um.
* Every input half and every mirror leg is a separate instance in the
* schematic, never a multiplier.

* ---- preamplifier -----------------------------------------------------------
.param w_in      = 20        l_in      = 0.5
.param w_load    = 2         l_load    = 2
.param w_bleed   = 2         l_bleed   = 16
.param w_clamp   = 0.42      l_clamp   = 4

* ---- current-steering pair --------------------------------------------------
.param w_steer   = 4         l_steer   = 1

* ---- tails and bias ---------------------------------------------------------
.param w_ptail   = 9.2       w_stail   = 4
.param l_tail    = 4         w_nbias   = 10
.param w_pbleed  = 3.4       w_cstack  = 6
.param l_cstack  = 1         w_csink   = 1

* ---- enable switches --------------------------------------------------------
.param w_switch  = 1         l_switch  = 0.5

* ---- summing mirrors, self-cascoded -----------------------------------------
.param w_mirror  = 1         l_mirror  = 20
.param w_mcas    = 1         l_mcas    = 1

* ---- output compensation (MIM) ----------------------------------------------
.param w_comp    = 22        l_comp    = 22

* ---- start-up boost: sense pairs and tails ----------------------------------
.param w_sense   = 4         l_sense   = 2
.param w_acas    = 4         l_acas    = 1
.param w_atail   = 4         l_atail   = 8

* ---- start-up boost: sense mirrors and comparators --------------------------
.param w_unit    = 1         l_unit    = 4
.param w_nu      = 2         w_nug     = 3
.param l_pe      = 1         l_ng      = 4
.param l_copy    = 0.5       l_leak    = 20

* ---- start-up boost: assist outputs and limits ------------------------------
.param l_out     = 0.5       w_ngo     = 8
.param l_lim     = 1         w_feed    = 4.75
.param w_nlim    = 20        l_nlim    = 1

* ---- start-up boost: timer and wake-up kicks (MIM sides) --------------------
.param w_timer   = 5         w_tsink   = 0.8
.param w_kick_n  = 8.5       w_kick_p  = 5

* ---- start-up boost: arrival detector ---------------------------------------
.param l_vlim    = 2         l_mlim    = 4
.param w_idle    = 2         w_dump    = 8
