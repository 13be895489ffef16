.include hsls_vbias.spice
.include hsls_vmid.spice
.include hsls_sink.spice
.include hsls_mirror.spice
.include hsls_latch.spice
.include hsls_buffer.spice

.subckt hsls_core VDDL VSS VH VSSH PB SETG RSTG REPG Q QB OUT
Xbias VH VSS VB hsls_vbias
Xmid VH VSSH VM hsls_vmid

* sinks, the replica on the axis
Xset VDDL VSS PB SETG VB DS hsls_sink
Xreset VDDL VSS PB RSTG VB DR hsls_sink
Xreplica VDDL VSS PB REPG VB DX hsls_sink

Xmirror VH VM DS DR DX Q SN QB RN hsls_mirror
Xlatch VH VSSH Q QB SN RN hsls_latch
Xbuffer VH VSSH Q QB OUT hsls_buffer
.ends
