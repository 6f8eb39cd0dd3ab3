* Threshold mode pins

* mode and code, VTH mode by default; a QTH deck sets them again after its includes
.param qmode=0 qcode=15
.param qbit0={qcode - 2 * floor(qcode / 2)} qbit1={floor(qcode / 2) - 2 * floor(qcode / 4)}
.param qbit2={floor(qcode / 4) - 2 * floor(qcode / 8)} qbit3={floor(qcode / 8) - 2 * floor(qcode / 16)}
.param qbit4={floor(qcode / 16) - 2 * floor(qcode / 32)} qbit5={floor(qcode / 32) - 2 * floor(qcode / 64)}
.csparam qmode={qmode} qcode={qcode}

vqmode qmode_source 0 dc {dvdd * qmode}
vqcode0 qcode0_source 0 dc {dvdd * qbit0}
vqcode1 qcode1_source 0 dc {dvdd * qbit1}
vqcode2 qcode2_source 0 dc {dvdd * qbit2}
vqcode3 qcode3_source 0 dc {dvdd * qbit3}
vqcode4 qcode4_source 0 dc {dvdd * qbit4}
vqcode5 qcode5_source 0 dc {dvdd * qbit5}
rqmode qmode_source QMODE 50
rqcode0 qcode0_source QCODE0 50
rqcode1 qcode1_source QCODE1 50
rqcode2 qcode2_source QCODE2 50
rqcode3 qcode3_source QCODE3 50
rqcode4 qcode4_source QCODE4 50
rqcode5 qcode5_source QCODE5 50
