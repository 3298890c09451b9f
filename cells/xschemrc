# LUSIR xschem setup

if {![info exists env(PDK_ROOT)] || ![file isdirectory $env(PDK_ROOT)/sky130A]} {
  puts stderr "cells/xschemrc: PDK_ROOT must name the folder that holds sky130A"
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's xschemrc opens a TCP server for a waveform viewer; batch
# netlisting needs none, so turn it off.
set bespice_listen_port {}
