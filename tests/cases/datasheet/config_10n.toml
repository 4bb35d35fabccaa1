include = "signoff/ota.limits.toml"

[library]
parasitics = "rc"

[[spec]]
name = "gain_db_10n"
about = "open-loop voltage gain at 1 Hz, Ib = 10 nA, inputs and output at VDD/2, 1 pF load"

[[spec]]
name = "swing_10n"
about = "least |Iout|/Ib at Ib = 10 nA with the input overdriven by 300 mV either way, Vout swept from 0.25 V to VDD - 0.25 V"

[[spec]]
name = "supply_current_10n"
about = "current drawn from VDD divided by Ib at Ib = 10 nA; the greater of balanced and overdriven input"

[[spec]]
name = "offset_sigma_10n"
about = "input offset with device mismatch, Ib = 10 nA, inputs and output at VDD/2"

[[spec]]
name = "cmr_low"
about = "lowest input common mode with Gm within 10% of its value at VDD/2, Ib = 100 nA, output held at VDD/2"

[[spec]]
name = "cmr_low_10n"
about = "lowest input common mode with Gm within 10% of its value at VDD/2, Ib = 10 nA, output held at VDD/2"

[[spec]]
name = "cmr_high_below_vdd"
about = "VDD less the highest input common mode with Gm within 10% of its value at VDD/2, Ib = 100 nA, output held at VDD/2"

[[spec]]
name = "cmr_high_below_vdd_10n"
about = "VDD less the highest input common mode with Gm within 10% of its value at VDD/2, Ib = 10 nA, output held at VDD/2"
