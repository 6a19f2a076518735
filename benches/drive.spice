* BENCH DRIVE AND LOADS
*
* The controller's logic and the driver's next stage, as the product will place them. They run
* from supplies of their own (VDDL, VDDN), so that i(vdd) is the IP's current alone.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

VDDL vddl 0 {vdd}
VDDN vddn 0 {vdd}

* CONTROLLER OUTPUT
* a flop's output buffer, then 300 um of Metal2 to gate_drv (0.1 fF/um, as in avelyn_wires)
.subckt ctrl_out A X VDDL VSS
XB X A VDDL VSS sg13g2_buf_2
CW X VSS 30f
.ends ctrl_out

* CONTROLLER INPUT
* the pin's wire and the controller's input buffer; its output goes to the d_cosim bridge
.subckt ctrl_rx PIN X VDDL VSS
CW PIN VSS 30f
XB X PIN VDDL VSS sg13g2_buf_1
.ends ctrl_rx

* SIGNAL FROM OUTSIDE
* a 500 ohm source (pad, bond and the host's output) into the pin
.subckt ctrl_src SRC PIN X VDDL VSS
RS SRC PIN 500
XR PIN X VDDL VSS ctrl_rx
.ends ctrl_src

* DRIVER NEXT STAGE
* the next inverter of the tapered driver at 1.5 x drv_inv's output stage (MN3 1u, MP3 1.5u),
* and 200 um of Metal2 to it: about 25 fF at either rail
.subckt drv_load DRV VDDN VSS
XN Y DRV VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP Y DRV VDDN VDDN sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1
CW DRV VSS 20f
.ends drv_load
