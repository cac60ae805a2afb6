* MEKAR input termination with pads and ESD

.subckt rx_term pad_p pad_n vcm vdd vss

* termination legs
xrp pad_p ct vss rppd w=8u l=1.27u  ; 41.2 ohm body and 8.8 ohm heads, 50 ohm at typical
xrn pad_n ct vss rppd w=8u l=1.27u  ; same as xrp

* centre tap
xcct ct vss cap_cmim w=36u l=36u    ; 1.95 pF, below 3 ohm from 27 MHz up
xrcm ct vcm vss rppd w=1u l=1.8u    ; 500 ohm keeps pad common mode off vcm

* pad capacitance, drawn because the kit's bondpad model is empty
xcpp pad_p vss cap_cmim w=11.5u l=11.5u  ; 200 fF
xcpn pad_n vss cap_cmim w=11.5u l=11.5u  ; 200 fF

* ESD clamps
xdpp vdd pad_p vss diodevdd_2kv  ; kit 2 kV clamp, about 30 fF
xdpn vdd pad_p vss diodevss_2kv  ; kit 2 kV clamp, about 30 fF
xdnp vdd pad_n vss diodevdd_2kv  ; same as xdpp
xdnn vdd pad_n vss diodevss_2kv  ; same as xdpn

.ends rx_term
