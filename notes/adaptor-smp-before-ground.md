# Adaptor: SMP must rise before ELEC is grounded

**Seen.** The divider bench's deck at tt (holds of 0.80 pF, trim 0.22 pF), run by hand outside
the repository with the last pulse's SMP rising at 23.5 us, 100 ns after the ELEC ground switch
closed at 23.4 us (ELEC at 5.0 V before it): VFB falls to -0.777 V at 23.40 us and, once SMP has
closed again, settles at +125 mV before RST closes. With SMP rising at 23.3 us, before the
ground switch, the lowest VFB of the run is -5.5 mV and VFB is -0.2 mV before RST closes.

**Cause.** While SMP is low the seven INP-side holds (5.6 pF) are cut off from VFB with their
charge; what stays on VFB is Ctop (3.0 pF) to ELEC and the 0.22 pF trim. Grounding ELEC then
moves VFB by almost all of ELEC's step (3.0 / 3.2 of it) instead of a third: -4.7 V asked for,
held near -0.78 V by the forward-biased junctions of RST and the NMOS halves of the switches,
which lose charge. After SMP closes, holds and VFB share what is left, and VFB reads 125 mV.
Any ELEC move after the sample does the same in proportion, which is why the phase timing
keeps SMP low only from the strobe to the pulse's end.

**Fix.** A rule for tatsi_phase rather than a circuit: SMP rises once the pulse's last phase is
over and before IDLE closes the ELEC ground switch, never "with DRST", which comes after it.
The divider and comp benches drive SMP so. The open bench (R2, `open_vfb_low`) would show a
violation as a dip of about -0.8 V at the pulse's end.
