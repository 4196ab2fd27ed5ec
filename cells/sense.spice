* sense
.subckt sense in ref gatep gaten vb sel1kb sel10kb sel100kb inonb shortonb vdda vssa

* main network
* Select switches sit at the VB end so that an open one hangs no junction off IN. Each switch is
* part of its sense value, and the replica copies it. Wells sit at VB, so the switches see no body
* effect.
xr1k in m1k vssa rppd w=1u l=2.5u
xs1k m1k sel1kb vb vb sg13_lv_pmos w=20u l=0.13u
xr10k in m10k vssa rppd w=0.5u l=16.7u
xs10k m10k sel10kb vb vb sg13_lv_pmos w=4u l=0.13u
xr100k in m100k vssa rppd w=0.5u l=191u
xs100k m100k sel100kb vb vb sg13_lv_pmos w=2u l=0.13u

* replica network
xrr1k ref r1k vssa rppd w=1u l=2.5u
xsr1k r1k sel1kb vb vb sg13_lv_pmos w=20u l=0.13u
xrr10k ref r10k vssa rppd w=0.5u l=16.7u
xsr10k r10k sel10kb vb vb sg13_lv_pmos w=4u l=0.13u
xrr100k ref r100k vssa rppd w=0.5u l=191u
xsr100k r100k sel100kb vb vb sg13_lv_pmos w=2u l=0.13u

* replica capacitor, the photodiode's 0.67 pF, returned to VDDA like its cathode
xcreplica vdda ref cap_cmim w=21.1u l=21.1u

* series switches to the LNA gates
* During calibration IN is cut off and both gates sit on REF, so photocurrent cannot cross the
* short. The negative side's switch is always on and only matches the positive one.
xsinp in inonb gatep vb sg13_lv_pmos w=8u l=0.13u
xsinn ref vssa gaten vb sg13_lv_pmos w=8u l=0.13u

* calibration short
xshort gatep shortonb ref vb sg13_lv_pmos w=2u l=0.13u
.ends sense
