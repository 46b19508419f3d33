source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# the kit's rc opens a socket for a waveform viewer; batch netlisting needs none
set bespice_listen_port {}
