* ----------------------------------------------------------------------------
* nerith.spice
* Top level: multiplier, limiter, bandgap and reset
* ----------------------------------------------------------------------------

.subckt nerith RF VDD VREF POR_N VSS

xmultiplier RF VDD VSS              multiplier
xlimiter    VDD VSS                 limiter
xbandgap    VDD VREF ibias ready VSS bandgap
xpor        VDD VREF ibias ready POR_N VSS por

.ends nerith
