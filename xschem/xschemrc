# xschem set-up of the project: the kit's, with this folder searched for the sub-block symbols
# that riot write draws (decision_hold_s.sym and the others)
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
