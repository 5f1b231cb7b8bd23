Sensitivity deck lost its values between runs
=============================================

The first cell_sensitivity deck printed no widths and offsets near 1 LSB per volt for
every device. Three things in ngspice's control language caused it. A device path such
as `@m.$device.msky130_fd_pr__nfet_01v8[delvto]` is not read when the substitution is
followed by a dot, so the path is now built in a variable first. `width` and `length` are
ngspice's own output variables, so the deck's variables were renamed. A vector made by
`let` belongs to the plot of the last run, and each `run` starts a new plot, so values
carried across runs are now kept with `set`, and the nominal run's figures are read as
tran1.NAME.
