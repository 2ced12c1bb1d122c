# xschem settings for Canvey: the kit's own, then the project's folders.
# Used as `xschem --rcfile design/xschemrc`; needs PDK_ROOT and PDK=ihp-sg13g2.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# design/ holds ofcc.sym and the cell's schematics; benches/ holds the benches.
set canvey_root [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :[file join $canvey_root design]
append XSCHEM_LIBRARY_PATH :[file join $canvey_root benches]
