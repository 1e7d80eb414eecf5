* OTA estimated wire loads

* Connect to an instance's inner nets by flattened name, for example
* xwota xota.foldn xota.foldp xota.tail vop von vip vin 0 ota_wires.
.subckt ota_wires foldn foldp tail vop von vip vin vss
cwfoldn foldn vss 5f
cwfoldp foldp vss 5f
cwtail  tail  vss 5f
cwvop   vop   vss 5f
cwvon   von   vss 5f
cwvip   vip   vss 3f
cwvin   vin   vss 3f
.ends ota_wires
