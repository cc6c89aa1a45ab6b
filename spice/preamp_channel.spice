* ----------------------------------------------------------------------
* preamp_channel.spice  trimmed gain-of-10 biopotential channel
* ----------------------------------------------------------------------

* sense is the top of the feedback network. It joins vout on the
* amplifier's side of the SAR's sampling switch, never on the
* capacitor's plate, because the loop must stay closed while the switch
* is open for conversion.

.subckt preamp_channel vdd vss iref ref vin vout sense
+ trim0 trim1 trim2 trim3 trim4 trim5

xbias    vdd vss iref vbp vbt  bias_mirror
xamp     vdd vss vbp vbt vin fb vout trim0 trim1 trim2 trim3 trim4 trim5
+        preamp_amp
xnetwork sense fb ref vss  feedback_network

* estimated wire loads between the blocks
cwfb     fb     vss  20f     $ 150 um, network tap to the pair
cwsense  sense  vss  30f     $ 250 um, network top to the output strap
cwref    ref    vss  30f     $ 250 um, network foot to the ref pad
cwiref   iref   vss  20f     $ 150 um, bias pad to the mirror

.ends preamp_channel
