# Generator parameter cases: generator, parameters, expected outcome
# An outcome of "ok" must draw; any other word must be refused with a message naming it.

set cases {
    inverter {}                                    ok
    inverter {w 0.415}                             w
    inverter {w 0.42 l 0.35}                       ok
    inverter {w 100}                               ok
    inverter {w 100.005}                           w
    inverter {w 0.4213}                            w
    inverter {l 20.005}                            l
    inverter {l 40 series 2}                       ok
    inverter {l 40.01 series 2}                    l
    inverter {l 0.345}                             l
    inverter {l 0.99 series 2}                     l
    inverter {l 1 series 2}                        ok
    inverter {series 0}                            series
    inverter {l 160 series 8}                      ok
    inverter {l 160 series 9}                      series
    inverter {series 1.5}                          series
    inverter {pfingers 0}                          pfingers
    inverter {pfingers -1}                         pfingers
    inverter {pfingers 1}                          ok
    inverter {pfingers 16 l 1}                     ok
    inverter {pfingers 17}                         pfingers
    inverter {dummies 0}                           ok
    inverter {dummies 2}                           dummies
    inverter {nfet nokit__nfet_01v8_lvt}           nfet
    inverter {pfet nokit__pfet_01v8_lvt}           pfet
    inverter {pfet sky130_fd_pr__nfet_01v8_lvt}    pfet
    inverter {w abc}                               w
    inverter {l {}}                                l
    inverter {w}                                   parameters
    inverter {width 0.42}                          width

    switch   {}                                    ok
    switch   {wn 0.415}                            wn
    switch   {wp 0.415}                            wp
    switch   {ln 0.145}                            ln
    switch   {lp 0.345}                            lp
    switch   {ln 20}                               ok
    switch   {ln 20.005}                           ln
    switch   {lp 20}                               ok
    switch   {lp 20.005}                           lp
    switch   {wn 100}                              ok
    switch   {wn 100.005}                          wn
    switch   {wn 0.84 wp 0.84 dummies 1}           ok
    switch   {wn 0.83 wp 0.84 dummies 1}           wn
    switch   {wn 0.84 wp 0.83 dummies 1}           wp
    switch   {wn 0.845 wp 0.84 dummies 1}          wn
    switch   {dummies -1}                          dummies
    switch   {nfet nokit__nfet_01v8_lvt}           nfet
    switch   {nfet sky130_fd_pr__pfet_01v8_lvt}    nfet
    switch   {lp 0.35x}                            lp
    switch   {fingers 0}                           fingers
    switch   {fingers 1}                           ok
    switch   {wn 6.72 wp 6.72 fingers 16}          ok
    switch   {wn 17 wp 17 fingers 17}              fingers
    switch   {wn 3 wp 3 fingers 1.5}               fingers
    switch   {fingers two}                         fingers
    switch   {wn 0.84 wp 0.84 fingers 2}           ok
    switch   {wn 0.83 wp 0.84 fingers 2}           wn
    switch   {wn 0.84 wp 0.83 fingers 2}           wp
    switch   {wn 0.845 wp 0.84 fingers 2}          wn
    switch   {wn 0.84 wp 0.845 fingers 2}          wp
    switch   {wn 200 wp 1 fingers 2}               ok
    switch   {wn 200.01 wp 1 fingers 2}            wn
    switch   {wn 1.26 wp 1.26 fingers 3}           ok
    switch   {wn 1.26 wp 1.26 fingers 3 dummies 1} fingers
    switch   {wn 0.84 wp 0.84 fingers 2 dummies 1} ok
    switch   {wn 6.72 wp 6.72 fingers 16 dummies 1} ok

    guard_ring {box {0 0 2 2}}                     ok
    guard_ring {box {0 0 2 2} kind n width 0.41}   ok
    guard_ring {box {0 0 2 2} width 0.405}         width
    guard_ring {box {0 0 2 2} width 10}            ok
    guard_ring {box {0 0 2 2} width 10.005}        width
    guard_ring {box {0 0 0.5 2}}                   ok
    guard_ring {box {0 0 0.495 2}}                 box
    guard_ring {box {0 0 2}}                       box
    guard_ring {box {0 0 2 two}}                   box
    guard_ring {box {0 0 2 2} kind x}              kind
}
