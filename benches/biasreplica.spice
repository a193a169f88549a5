* biasreplica
* Replicas of the bias's XM1 and of the start-up branch's XMS3 and XMS1, for
* benches that must read them on the extracted bias, where devices are
* renumbered. Each replica has its original's size and is driven at its
* original's terminal voltages through unity buffers, so its drain current is
* the original's and the buffers load no node of the bias.
.subckt kdbiasreplica NB PB ST
enb nbcopy 0 NB 0 1
epb pbcopy 0 PB 0 1
est stcopy 0 ST 0 1

* XM1, diode on NB: the bias current
xib nbcopy nbcopy 0 0 sg13_hv_nmos w=4u l=2u ng=1

* XMS3, whose current once ST is low is the pull-up stack's
xpullup stcopy nbcopy 0 0 sg13_hv_nmos w=4u l=2u ng=1

* XMS1, the injection from PB into NB
xinject pbcopy stcopy nbcopy 0 sg13_hv_nmos w=1u l=1u ng=1
.ends kdbiasreplica
