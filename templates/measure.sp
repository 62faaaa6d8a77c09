meas tran delay_{{edge}}_{{net}} trig v(in_{{net}}) val={{half}} {{input_sense}}=1 targ v(far_{{net}}) val={{half}} {{sense}}=1
meas tran slew_{{edge}}_{{net}} trig v(far_{{net}}) val={{first}} {{sense}}=1 targ v(far_{{net}}) val={{second}} {{sense}}=1
meas tran wire_{{edge}}_{{net}} trig v(drv_{{net}}) val={{half}} {{sense}}=1 targ v(far_{{net}}) val={{half}} {{sense}}=1
meas tran end_{{edge}}_{{net}} find v(far_{{net}}) at={{settle}}
