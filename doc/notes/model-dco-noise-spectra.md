# DCO noise: device spectra from .noise

Two ways of reading device noise from ngspice failed before the present noise deck (benches/dco_noise_bias.sp) was written.

The per-device summary that .noise prints for OSDI devices carried shifted labels. In a test deck with two BSIM-CMG devices at slow, onoise_total_n2 read 2.5e-10 while the listed parts of n2 summed to 2.4e-13, and two of the parts were both named id. The summary can't be used to split the noise by device. Each device copy in the noise deck therefore returns its drain through its own bias source into a sense node, a 1000 S transconductor ties that node to ground, and one .noise analysis is run for each sense node. Controlled sources add no noise, so each spectrum holds exactly one device's drain noise.

In a .control section, `print onoise_spectrum` straight after a `noise` command printed nothing and raised no error, because the command leaves its totals plot current. The deck runs `setplot previous` before each print, and the script fails when a device's spectrum is missing.
