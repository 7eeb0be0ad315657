# Ripple model vs the linear macromodel

Ripple model against the linear macromodel (ngspice transient), written by `wuchop ripple-sweeps`.
Regimes on tau'/Tcp: triangular >= 1.66, square <= 0.237 (a form within 3.0 % of eq 10). Limits: closed form within 5.0 % where valid (an error in parentheses is outside validity and not held); exact periodic steady state within 2.0 % everywhere; ripple repeated within 0.1 % over the last two periods.

#### Sweep cm: Cm 50, 25, 12.5 pF: triangular to RC-settling

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cm-50p | 2.4 | triangular | 0.3367 | 0.3319 | 1.616 | 0 | 0.3367 | yes | 0.32834 | 0.32834 | +2.54% | +0.001% | pass |
| cm-25p | 1.2 | rc-settling | 0.6733 | 0.6369 | 1.616 | 0 | 0.6369 | yes | 0.63216 | 0.63215 | +0.75% | +0.001% | pass |
| cm-12p5 | 0.6 | rc-settling | 1.347 | 1.103 | 1.616 | 0 | 1.103 | yes | 1.0997 | 1.0997 | +0.26% | +0.001% | pass |

#### Sweep gm2: gm2 921.3, 649.6, 407.5 nS at Rm = 1.0854 Mohm: the step ripple grows

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gm2-921n | 4 | triangular | 0.202 | 0.201 | 1.616 | -2.8e-08 | 0.202 | yes | 0.20015 | 0.20014 | +0.93% | +0.002% | pass |
| gm2-650n | 4 | triangular | 0.202 | 0.201 | 1.616 | -0.0046 | 0.2077 | yes | 0.20269 | 0.20271 | +2.49% | -0.010% | pass |
| gm2-408n | 4 | triangular | 0.202 | 0.201 | 1.616 | -0.0139 | 0.2194 | yes | 0.21135 | 0.21137 | +3.82% | -0.008% | pass |

#### Sweep ratio: tau/Tcp from 0.1 to 10: all three regimes

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ratio-00 | 0.1 | square | 8.879 | 1.776 | 1.776 | 0 | 1.776 | yes | 1.7734 | 1.7734 | +0.15% | -0.000% | pass |
| ratio-01 | 0.147 | square | 6.05 | 1.772 | 1.776 | 0 | 1.776 | yes | 1.7698 | 1.7698 | +0.35% | -0.000% | pass |
| ratio-02 | 0.215 | square | 4.122 | 1.742 | 1.776 | 0 | 1.776 | yes | 1.7399 | 1.7399 | +2.08% | -0.000% | pass |
| ratio-03 | 0.316 | rc-settling | 2.809 | 1.632 | 1.776 | 0 | 1.632 | yes | 1.6288 | 1.6288 | +0.19% | +0.001% | pass |
| ratio-04 | 0.464 | rc-settling | 1.913 | 1.407 | 1.776 | 0 | 1.407 | yes | 1.4017 | 1.4017 | +0.36% | +0.000% | pass |
| ratio-05 | 0.681 | rc-settling | 1.303 | 1.111 | 1.776 | 0 | 1.111 | yes | 1.1042 | 1.1042 | +0.60% | +0.001% | pass |
| ratio-06 | 1 | rc-settling | 0.8879 | 0.8206 | 1.776 | 0 | 0.8206 | yes | 0.81399 | 0.81398 | +0.82% | +0.001% | pass |
| ratio-07 | 1.47 | rc-settling | 0.605 | 0.5826 | 1.776 | 0 | 0.5826 | yes | 0.57685 | 0.57685 | +1.00% | +0.000% | pass |
| ratio-08 | 2.15 | triangular | 0.4122 | 0.4049 | 1.776 | 0 | 0.4122 | yes | 0.40039 | 0.40039 | +2.94% | +0.001% | pass |
| ratio-09 | 3.16 | triangular | 0.2809 | 0.2786 | 1.776 | 0 | 0.2809 | yes | 0.27521 | 0.27521 | +2.07% | +0.002% | pass |
| ratio-10 | 4.64 | triangular | 0.1913 | 0.1906 | 1.776 | 0 | 0.1913 | yes | 0.18813 | 0.18813 | +1.68% | +0.002% | pass |
| ratio-11 | 6.81 | triangular | 0.1303 | 0.1301 | 1.776 | 0 | 0.1303 | yes | 0.12839 | 0.12839 | +1.52% | +0.001% | pass |
| ratio-12 | 10 | triangular | 0.08879 | 0.08872 | 1.776 | 0 | 0.08879 | yes | 0.087522 | 0.087521 | +1.45% | +0.001% | pass |

#### Sweep proto: the paper's prototype at 20 kHz: closed forms outside their validity

| point | tau/Tcp | regime | tri eq8 (V) | rc eq10 (V) | sq eq11 (V) | step eq13 (V) | closed (V) | valid | exact (V) | ngspice (V) | closed err | exact err | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| proto-921n | 67.3 | triangular | 0.012 | 0.012 | 1.616 | -1.33e-07 | 0.012 | no | 0.0085744 | 0.0085744 | (+39.95%) | +0.000% | pass |
| proto-650n | 67.3 | triangular | 0.012 | 0.012 | 1.616 | -0.0221 | 0.03442 | no | 0.019794 | 0.019794 | (+73.89%) | -0.000% | pass |
| proto-408n | 67.3 | triangular | 0.012 | 0.012 | 1.616 | -0.0685 | 0.08151 | no | 0.050868 | 0.050868 | (+60.24%) | +0.000% | pass |

Worst error inside validity: triangular 3.82 %; rc-settling 1.00 %; square 2.08 %; exact 0.01 %
