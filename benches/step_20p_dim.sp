* Caber step_20p in the dim mode: the step_20p deck with the filter line at a tenth of its default current
.include step_20p.sp
.param filter_current=10p
