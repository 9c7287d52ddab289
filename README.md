# jarrah-quad

jarrah-quad is a double-balanced Gilbert-cell downconversion mixer macro for the
433.92 MHz receiver of an automotive remote-keyless-entry and tyre-pressure chip,
built at transistor level on SKY130 for a 1.62 to 1.98 V supply and -40 to 125 C.
A 429.92 MHz LO (low-side injection) converts the RF input to a 4 MHz IF. The
design is a noise-optimal switching quad: a resistively degenerated
pseudo-differential transconductor feeds an nfet_01v8 switching quad through
pfet bleed sources that carry part of the transconductor current, so the
switches and their res_high_po loads carry less current for the same gain. An
AC-coupled, self-biased CMOS limiter squares the LO with fast edges, so the
window in which both switches of a pair conduct stays short. A beta-multiplier
bias with start-up and enable, and an nfet_01v8_lvt source-follower IF buffer
complete the macro. A power-down pin stops all current but leakage.

```
 lo_p,lo_n --> jq_limiter --lo_gp,lo_gn--> +------------- jq_core -------------+
                   ^    (AC-coupled)        | jq_gm + bleed -> jq_quad -> jq_load |--out_p,out_n--> jq_ifbuf --> if_p,if_n
 rf_p,rf_n ---------|---------------------> |                                     |                    ^
                    | vlo_dc                +---------^----------------^----------+                    |
 pd ----------> jq_bias --------------------------- vgm ------------ vbleed               nbias ------'
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | input | power-down, active high, CMOS levels |
| rf_p, rf_n | input | RF from a 200 ohm differential source, AC-coupled inside |
| lo_p, lo_n | input | LO sine, 0.4 Vpp differential through 50 ohm a side, AC-coupled inside |
| if_p, if_n | output | IF, drives 2 pF and 20 kohm between the pins |

## Results

RESULTS

## Sign-off

The project is signed off by `signoff`, a tool that the project needs and does
not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the list of open items
in `signoff/pending`, with its reason. The configuration is
`signoff/jarrah_quad.toml`, which includes the locked limits in
`signoff/jarrah_quad.limits.toml`.

The test command is `make check`. It runs the measurement package's tests
(`tclsh tests/all.tcl`) and then `signoff run signoff/jarrah_quad.toml`.
`.ci/run` installs what it needs, prints the open items and runs `make check`.

| Target | Action |
|---|---|
| `make sim` | conversion bench at one corner (`CORNER=tt` by default) |
| `make test` | tests of the measurement package |
| `make check` | tests, then the whole sign-off run |
| `make pending` | prints the open items |

## Tools

signoff, ngspice, Magic, Netgen, KLayout and OpenVAF as installed on the
design machine, tclsh 8.6 with tcllib, and the SKY130 PDK under `$PDK_ROOT`.
