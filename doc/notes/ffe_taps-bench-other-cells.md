# ffe_taps: the ffe bench lacked the cells around the taps

On `signoff/ffe_taps.toml` the ffe bench stopped in ngspice with "unknown subckt ... bias". signoff supplies only the listed cells, and `benches/ffe.sp` includes just `spice/ffe.sp`, which instantiates `ffe_buf`, `ffe_delay` and the taps, while the bench itself places `bias` and `rx_term`.

The configuration now includes the schematics of `rx_term`, `bias`, `ffe_buf` and `ffe_delay` through `[spice] include`, so only `ffe_taps` changes between this configuration and `signoff/mekar.toml`.
