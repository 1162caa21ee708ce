* RTWO line, stub and route sections

* COUPLED LINE SECTION
* Two TopMetal2 strips, 8 um wide and 8 um apart, over a Metal1 shield. Per 100 um and conductor:
* L 60 pH with k 0.35, 2.0 fF strip to strip, 6.0 fF strip to shield. The series resistance gives
* Q 15 in the odd mode at 14 GHz and 27 C, and the shunt loss Q 50. The kit has no inductor model,
* so the inductance is plain L with K.
.subckt rtwo_tl ap an bp bn sh len=62.5
.param scale={len/100}
.param lself={60p*scale}
.param rser={2*3.14159265*14e9*lself*(1-0.35)/15}
.param cmut={2.0f*scale}
.param cgnd={6.0f*scale}
.param rmut={50/(2*3.14159265*14e9*cmut)}
.param rgnd={50/(2*3.14159265*14e9*cgnd)}

* series
xrp ap mp Rparasitic r={rser}
lp mp bp {lself}
xrn an mn Rparasitic r={rser}
ln mn bn {lself}
kpn lp ln 0.35

* shunt, half at each end
xcma ap an cparasitic c={cmut/2}
xcmb bp bn cparasitic c={cmut/2}
xcgap ap sh cparasitic c={cgnd/2}
xcgan an sh cparasitic c={cgnd/2}
xcgbp bp sh cparasitic c={cgnd/2}
xcgbn bn sh cparasitic c={cgnd/2}

* dielectric loss
xgma ap an Rparasitic r={2*rmut} tc1=0
xgmb bp bn Rparasitic r={2*rmut} tc1=0
xggap ap sh Rparasitic r={2*rgnd} tc1=0
xggan an sh Rparasitic r={2*rgnd} tc1=0
xggbp bp sh Rparasitic r={2*rgnd} tc1=0
xggbn bn sh Rparasitic r={2*rgnd} tc1=0
.ends rtwo_tl

* DIRECTIONAL ROUTE
* One conductor of Metal5, 0.6 um wide over the Metal1 shield: 88 mohm/sq, 0.012 fF/um2 of area
* and 0.039 fF/um of fringe, in two pi sections. Its RC and the gates it feeds set the directional
* drive's lag. The narrow strip puts back the lag that the drawn segment's coupling takes away.
.subckt rtwo_route a b sh len=500 width=0.6
.param rtot={0.088*len/width}
.param ctot={(0.012*width+0.039)*1f*len}
xr1 a m Rparasitic r={rtot/2}
xr2 m b Rparasitic r={rtot/2}
xca a sh cparasitic c={ctot/4}
xcm m sh cparasitic c={ctot/2}
xcb b sh cparasitic c={ctot/4}
.ends rtwo_route
