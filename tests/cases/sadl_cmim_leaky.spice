* sadl_cmim with 1 Mohm across A
.subckt sadl_cmim AT AB BT BB CT CB VSS
XCA1 AT AB cap_cmim w=5e-6 l=5e-6 m=1
XCA2 AT AB cap_cmim w=5e-6 l=5e-6 m=1
XCB1 BT BB cap_cmim w=5e-6 l=5e-6 m=1
XCB2 BT BB cap_cmim w=5e-6 l=5e-6 m=1
XCB3 BT BB cap_cmim w=5e-6 l=5e-6 m=1
XCB4 BT BB cap_cmim w=5e-6 l=5e-6 m=1
XCC1 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC2 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC3 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC4 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC5 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC6 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC7 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCC8 CT CB cap_cmim w=5e-6 l=5e-6 m=1
XCDUM VSS VSS cap_cmim w=5e-6 l=5e-6 m=22
RLEAK AT AB 1meg
.ends
