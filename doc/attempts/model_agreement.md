# model_agreement

The specification's row: the model's undershoot agrees with the transistors' within 20%, same step and corner.

The limiter's Miller capacitor (7 um square, ea to lim_g) moved the row at ff_hot from 17.08% (CI run of 347b89c) to 20.34% (CI runs of 1fee700 and 8879ab4). The transistors' undershoot at ff_hot fell to 157.5 mV while the model's stayed at 189.5 mV. lim_g rests near vin through the limit amplifier's pull-up, so the capacitor loads ea at low frequency and much less within a load edge. The model has one fitted ea capacitance and no such path.

## Attempt 1

- Change: the model bench's fixed share of ea's capacitance to vin from 0.35 pF (the old 13 um shunt) to 0.22 pF (the 10.6 um shunt alone), so that the Miller capacitor is fitted as part of the share to vss.
- Figure: 20.35% at ff_hot, 13.42% at tt, 13.22% at ss_hot (model bench, one run at each corner, probe clones of 41db13a).
- Why it missed: the fit of the total ea capacitance to the loop's crossing takes the change back, and the undershoot depends on the total, so nothing moved. It was not kept.

Next: a series path for the Miller capacitor in the model (a capacitor from ea to a node tied to vin through the limit amplifier's resting output resistance), with that resistance taken from a block simulation of the limiter.
