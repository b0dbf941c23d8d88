# ixslice's own tap and endcap (instead of the kit's tapvpwrvgnd_1), 14 um apart as the
# platform's tapcell.tcl places the kit tap (LU.2/LU.3).
tapcell \
  -distance 14 \
  -tapcell_master "tap" \
  -endcap_master "endcap"
