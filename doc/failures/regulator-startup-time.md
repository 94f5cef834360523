# vreg_ok later than the start-up budget at the slow corner

In the start-up bench (1 us ramp of vdd and vdd18, bias_rst held 0.5 us after the ramp, 14 mA resistive load) vreg_ok first rose at 2.70 us at the slow corner, 1.70 us after the ramp ends, against the 1.5 us that the start-up sequence allows for reset and bias. Most of the delay was the error amplifier slewing its 60 pF lag capacitor with its 60 uA tail until the driver turned on, followed by the slow tail of the lag doublet. Returning the lag capacitor to a diode at the driver's bias removed the slew but let vdd18 ripple into the driver node, and the supply rejection at 1 MHz fell to about 30 dB, so that change was not kept.

The fix adds 40 uA into the lag node while the under-voltage comparator reads low. The switch is driven through two inverters on vdd18, because the comparator's high level stops near 1.45 V at its tail. Driven from the comparator directly, the switch leaked at the fast-hot crossing (ff, 1.14 V, 1.71 V, 125 C), vreg sat 16 mV high and the supply rejection fell to 24 dB. A 100 uA boost was faster but overshot to 1.63 V at the fast corner, above the window, so vreg_ok rose twice. With 40 uA vreg_ok rises once, at 1.35, 1.61 and 1.03 us at the typical, slow and fast corners, and the boost also shortens the recovery from a load step that takes vreg under the window.
