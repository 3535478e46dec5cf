# CMFB preset and VCM

The first cut's preset cycle closed transmission gates from each integrator output to VCM
and from the CMFB node to VCMB. With the wake-up bench's CMFB caps 1 V off, the outputs
dumped their charge into VCM, which then had no low-impedance driver, and VCM and the caps
ended about 0.2 V from their final values when the conversion began.

Attempt 1 kept only the CMFB-to-VCMB gates. The wake-up run at tt then left the second
integrator's output common mode 0.5 V off after the preset, because with CMFB held the
OTA's output common mode is free and the caps took whatever it was. The switched-capacitor
CMFB moves about 40 % of the error a cycle, so it was still 45 mV from its final level when
the conversion began.

Fix: VCM is buffered (doc/notes/vcm-settling.md) and the output gates are back (xmp3 to
xmp6 in kt_sc1 and kt_sc2), so the caps start at VCM - VCMB and the buffer takes the OTAs'
output current during the preset.
