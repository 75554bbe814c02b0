* ==============================================================================
* gopiq.spice  Self-calibrating quadrature receive front end
* ==============================================================================
.subckt gopiq vdd vss vddlo ant cal lo0 lo90 lo180 lo270 clk iref calmode hold
+ gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0
+ ip in qp qn si sq ssum sdiff

xbias vdd vss iref vcm ibi ibq ibc gopiq_bias

xrx vdd vss vddlo ant cal lo0 lo90 lo180 lo270 calmode hold
+ gcode5 gcode4 gcode3 gcode2 gcode1 gcode0 pcode5 pcode4 pcode3 pcode2 pcode1 pcode0
+ ip in qp qn vcm ibi ibq gopiq_rx

xsd vdd vss clk ibc ip in qp qn si sq ssum sdiff gopiq_signdet

* estimated wire loads, removed when drawn
cw_vcm vcm vss 50f
cw_ibc ibc vss 20f
.ends gopiq
