* VTH scale of the datasheet

* The VTH scale is k_th = 200 mV / alpha, with alpha fixed at its typical value.
.param alpha_typical=0.945 k_th={0.2 / alpha_typical}
