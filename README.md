# negpump

negpump is a regulated -5.0 V three-stage cross-coupled negative charge pump for the erase and verify rails of an embedded flash, built at transistor level on the SKY130 PDK. It runs from 2.5 to 3.6 V, delivers 0 to 50 uA into a 200 pF rail, and covers -40 to 125 C.

The design is in progress. The leaf cells are xschem schematics in xschem/, the levels above are SPICE in spice/, and the testbenches are plain ngspice decks in benches/. No figure of the specification has been measured on the whole circuit yet; signoff/pending lists what is open.

## Running

    make tran     # netlists from xschem, then the typical transient bench
    make check    # the project's own tests, then the whole signoff run

The project needs the `signoff` tool on the PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off.
