# well taps every 14 um, and the same cell as endcap at both ends of each row
tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
