* Numerics of the whole-modulator transient. The comparator bench runs with the same, so that they
* are shown to decide +/-1 mV. Looser ones (chgtol=1e-13 at tt, reltol=2e-3 at ff_hot) let the
* StrongARM's regeneration fall into a few long steps, and 1 mV decisions came out wrong.
* In power-down every switch is open, and at ss_cold the floating capacitor nodes leave the
* operating point singular. 10 Gohm from each node to ground lets it solve.
.options method=trap reltol=1.5e-3 rshunt=1e10

* The whole modulator stopped with "timestep too small" after 10.6 us at ss_hot and 11.06 us at
* ff_hot at reltol=1.5e-3, and ran through at 1e-3. The cooler corners keep the looser setting,
* which takes about three quarters of the CPU time.
.control
if $temp > 50
  option reltol=1e-3
end
.endc
