# bagrel

bagrel is a transistor sizing tool in Python with klayout.db layout generators. Its first
block is flash4, the 4-bit flash sub-ADC of a pipeline stage in SKY130 with the 1.8 V
devices, after "A 10b 100MS/s 27.2mW 0.8mm² 0.18um CMOS Pipeline ADC with Various Circuit
Sharing Schemes", section III.2.

## Commands

    make          # gm/ID tables and mismatch fit, netlists into cells/, layouts and LEF abstracts into build/
    make test     # the same, then pytest, the operating point check and signoff run signoff/flash4.toml

`make size` sizes the latch on its benches after extraction, the preamplifier against the
extracted latch and then the ladder, runs the candidates that each model passes on their
benches, and rewrites doc/sizing_latch.rst, doc/sizing_preamp.rst and doc/sizing_ladder.rst.
It exits 1 and leaves design/flash4.sizing.json alone when no candidate passes. The latch
step alone took 39 min with 4 workers on a machine shared with other runs. `bagrel size --part latch --closest` writes the latch's
closest candidate when none passes, which is how the committed latch was written.
`bagrel coupling` prints the mirror couplings of the extracted latch, and `make test` runs it
after signoff. `make figures` redraws the plots in doc/figures and installs matplotlib into .venv for them.

`make test` needs the tools of the chip machine on PATH: ngspice, Magic, Netgen, KLayout and
`signoff`, with the SKY130 kit in $PDK_ROOT. `.ci/run` installs the Python packages into
.venv and calls `make test`. On a fresh clone of commit f865c90, `.ci/run` held to two
cores (`taskset -c 0,1`) used 25.6 min of CPU, user and system together, and ended after
14.5 min. On all 8 cores, commit d645cb5 used 34.7 min of CPU and ended after 9.6 min. The
budget is 100 min of CPU, so that CI ends within 60 min on a 2-core machine.

CI runs the design benches of `signoff/flash4.toml`, in which the preamplifier's margins
and the front end run at ss only and the front end runs on the ladder alone. `make
characterise` runs `signoff/characterise.toml`, which adds the other corners, the front
end's second run on ideal taps and the ladder error. It took 106 min of CPU and 21 min on 8
cores at commit 8c07551. The latch's figures at the preamplifier's common mode in
doc/latch.rst and the held-input kick in doc/sizing.rst come from that run.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it to build a release. It
runs the kit's DRC, LVS and extraction on every cell and the benches at every corner. Only a
run whose last line is SIGNOFF PASS is signed off. Until then, every open item stands in
signoff/pending with its reason, and CI prints that list.

## Layout of the repository

| Path | Holds |
|---|---|
| bagrel/ | the tool: gm/ID tables, mismatch fit, operating point check, circuits, netlist writer, layout generators, command line |
| design/flash4.sizing.json | device sizes, read by the netlist writer and the layout generators |
| cells/ | generated SPICE netlists |
| benches/ | ngspice decks and their post steps |
| signoff/ | flash4.toml, the locked limits and the pending list |
| tests/ | pytest tests, own cases, fixtures from elsewhere and fault patches |
| doc/ | the sizing tool, the layout generators, the latch and its figures, the design review |
