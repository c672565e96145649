# Project settings on top of the IHP SG13G2 kit

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  error "PDK_ROOT is not set"
}

# The kit's file loads its DRC and menu helpers only when PDK is set in the
# environment, so we set it before sourcing.
set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
