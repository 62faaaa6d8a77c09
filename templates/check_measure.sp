meas tran delay_{{edge}}_{{far}} trig v({{input}}) val={{half}} {{input_sense}}=1 targ v({{probe}}) val={{half}} cross=1
meas tran low_{{edge}}_{{far}} when v({{probe}})={{low}} cross=1
meas tran high_{{edge}}_{{far}} when v({{probe}})={{high}} cross=1
meas tran start_{{edge}}_{{far}} find v({{probe}}) at={{start}}
meas tran end_{{edge}}_{{far}} find v({{probe}}) at={{settle}}
