* Caber channel bench in the dim mode: the filter line at a tenth of its default current
.include channel.inc
.param filter_current=10p

* The filter is ten times slower, so each fast step waits 2 ms for its request before the reset.
.param rearm=2m step_off=29.5m stop=31.65m

.end
