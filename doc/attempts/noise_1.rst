Noise, attempt 1: reference divider filtered and left on
=======================================================

Row noise, limit 0.027 LSB rms at every corner.

Change. The divider that sets VCM and the VCMP target was given five times its
resistance (rhigh of 1000, 35 and 925 um, 86 nA from VREF), left on in
power-down, and given 0.5 pF of cap_cmim on each tap, so that its thermal
noise is filtered well below the 250 ns between the N and P samples. A
breakdown of the compute-phase .noise at ff_1p32V_85C (level 16, the
bench's deck re-run by hand with the contribution of every device and the
sampling weight) had put 45 percent of OUT's weighted noise in xrb and xrt.

Result. ``signoff sim signoff/revmac.toml noise --corner ff_1p32V_85C`` on
commit af7fbd7 with the change: OUT alone fell from 0.0354 to 0.0241 LSB, but
the sampled figure of the amplifier only from 0.0371 to 0.0329 LSB and the
total from 0.0516 to 0.0486 LSB, because the divider's noise reaches VCM and
VCMP together and largely cancels in the sampled charge. At tt and ss the
totals were 0.0400 and 0.0314 LSB. The taps now take about 5 us to settle
after the supply comes up, so every bench that starts from zero saw VCM still
moving (the settling bench read 1.65 LSB at ss, tt and ff). The change was not
kept.
