# xschem's own devices and the project's symbols, wherever either is installed
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library:[file dirname [file normalize [info script]]]
