# Avelyn xschem setup: the IHP SG13G2 kit's xschemrc, plus this folder (the
# project's leaf cells) on the library path. xschem reads it by itself when
# started from this folder; mk/netlist.mk passes it with --rcfile.

# The kit's rc needs PDK_ROOT (default: /opt/pdk) and takes the variant from
# PDK; this project is on ihp-sg13g2 whatever PDK says in the environment.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
