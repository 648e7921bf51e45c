# Model settles faster than the settling runs

With the pump's DC current and the filter fitted at each corner, the sampled model settles 15 to 18% sooner than the split loop's settling runs and overshoots less after the divide step. At ss_hot the divide step overshoots 14.5% against the model's 10.9%, which is 24.7% apart against a limit of 20%.

| Corner | Settling, model against runs | Overshoot, model against runs |
|---|---|---|
| tt | 17.2% apart (divide step, 0.481 against 0.581 us) | 16.0% apart (divide step, 10.9 against 13.0%) |
| ss_hot | 17.4% apart (divide step, 0.761 against 0.921 us) | 24.7% apart (divide step, 10.9 against 14.5%) |
| ff_cold | 18.1% apart (divide step, 0.361 against 0.441 us) | 8.3% apart (divide step, 11.5 against 12.5%) |

Two things the model leaves out account for most of it. First, the pump delivers less charge per nanosecond of pulse than its DC current. Over the first periods of the phase step, with errors of 0.1 to 1 ns, the charge on C1 and C2 per period over the error gives 36 to 39 uA at tt (48.9 uA DC) and 27 to 30 uA at ss_hot (38.9 uA DC). The model with 0.85 of the DC current at tt settles in 0.40 and 0.56 us, against 0.42 and 0.58 us in the runs, and with 0.77 at ss_hot it gives the runs' 0.921 us for the divide step. Second, the dividers' latency (1.4 to 1.8 ns) sits in the loop. Shortening the behavioural latency from 1.25 to 0.3 ns at tt took the divide step's overshoot from 13.0 to 11.9%, and the model has no delay at all.

We have not found why the pump's charge falls short in short pulses. The fix on the model's side is its pump gain from a pulsed pump bench (the PFD driving the pump with a set error, vctrl free on the filter) and the measured loop latency in the model.
