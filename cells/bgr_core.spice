* kuijk core: q1 one unit, q2 eight units, matched res_xhigh_po units
.subckt bgr_core VREF VSS INA INB EMIT

* the 32 drawn unit stripes (2.85 by 15 um, 10.9k) are simulated as one instance per resistor, because every
* res_xhigh_po instance costs time at each step; the body mismatch of one instance of the whole area equals that
* of its series units, and the length adds 0.066 um a joint for the two heads that each joint has in the layout
XRA VREF INA VSS sky130_fd_pr__res_xhigh_po w=2.85 l=225.92 ; ra, fifteen units; 2.85 um wide for ratio matching
XRB VREF INB VSS sky130_fd_pr__res_xhigh_po w=2.85 l=225.92 ; rb, fifteen units
XR1 INB EMIT VSS sky130_fd_pr__res_xhigh_po w=2.85 l=30.07 ; r1 fixed part, two units; with the ladder at code 00h, ra/r1 is about 9.1

* resistor dummies, one at each end of the row
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=15
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=2.85 l=15

* q1, centre of the 3 by 3 array
XQ1 VSS VSS INA sky130_fd_pr__pnp_05v5_W3p40L3p40

* q2, eight separate units around q1 so each draws its own mismatch
XQ2A VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS EMIT sky130_fd_pr__pnp_05v5_W3p40L3p40

* dummy ring of sixteen units, emitters shorted
XQD1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
XQD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bgr_core
