* DABIF folded-cascode OTA

* Tie the sense node to the error-amplifier gate. The benches open this
* connection on dabif_ota_core to measure the CMFB loop.
.subckt dabif_ota vdd vss inp inn outp outn vcm ibias en
xcore vdd vss inp inn outp outn vcm ibias en cm cm dabif_ota_core
.ends dabif_ota
