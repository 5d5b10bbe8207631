# kirnoise

kirnoise is a Tcl library of analog layout primitives that Magic runs to draw the same devices on SKY130 and, later, on IHP SG13G2: an interdigitated mirror, an ABBA pair with dummies, a unit-capacitor array with a dummy ring, a transmission gate and a guard ring. The blocks of the project are built from these primitives. The first block is a parasitic-insensitive switched-capacitor integrator with its own two-stage Miller OTA, at 1.8 V on SKY130 and 1.2 V on SG13G2.

What is built today is the SKY130 OTA, kirnoise_ota, with its class-AB sink, and the SKY130 integrator, kirnoise_integrator, each from its xschem schematic to a Magic layout drawn by the primitives. The OTA has its AC, offset, load and operating-point benches, and the integrator its supply, THD, dynamic-range and settling benches, which signoff runs on the extracted layouts. The SG13G2 OTA and integrator exist as schematics with the same benches, and signoff holds their rows to the schematic until their layouts exist. The SG13G2 layouts, the primitive sweep and the noise study are still open. signoff/pending lists every item that is not built or not met.

## Set-up on a fresh machine

The machine needs Magic, netgen, KLayout, ngspice, xschem, Python 3.11 or newer and the `signoff` command on the path. `signoff` is the project's sign-off tool and is not part of this repository. PDK_ROOT names the folder that holds the open_pdks build of SKY130 as sky130A, with its libs.tech folders for Magic, netgen, KLayout, xschem and the combined ngspice models, and IHP SG13G2 as ihp-sg13g2, with its xschem symbols, ngspice models and OSDI libraries. On our machines that folder is /opt/pdk. The Makefile stops when PDK_ROOT is unset or lacks either kit's libs.tech. From the repository root:

```
sudo apt-get install make patch python3-venv tcllib
export PDK_ROOT=/opt/pdk
mkdir -p ~/.xschem
python3 -m venv build/venv
build/venv/bin/pip install -r .ci/requirements.txt
export PATH=$PWD/build/venv/bin:$PATH
make          # every netlist, bench deck and layout from source into build/
make check    # the Tcl, bench and check tests, then signoff run on both kits
```

- xschem runs that start together can exit with no netlist when HOME has no .xschem folder, so we make one.
- The virtual environment holds the Python packages that the project imports, today NumPy for checks/thd.py. `make clean` removes it with the rest of build/.
- `bash .ci/run` does the same on a clean clone with an empty HOME, as CI runs it, and prints the time of every step and signoff/pending.

`make check` took 536 s on a clean clone on a machine of eight cores that another run shared. The tests take about two minutes of that, and the two `signoff run`s, side by side, the rest. signoff prints nothing for several minutes while its benches run, so the Makefile says where its logs are before it starts. We have not timed it on two cores since the thd bench moved to reltol 1e-4, which doubled its run time.

Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, and the block is not signed off. `make check` runs signoff/integrator_sky130.toml and signoff/integrator_sg13g2.toml side by side and fails unless the SKY130 run ends SIGNOFF PASS and neither fails. The SG13G2 run ends SIGNOFF OPEN on its pending rows until its layouts exist.

## Where the figures are

| What | Where |
|---|---|
| the verdict, every check and every figure of the last `signoff run` | build/signoff/integrator_sky130/report.json |
| the rows at each corner as a table and as values | build/signoff/integrator_sky130/spec/table.md and values.csv |
| one bench at one corner, its deck, log and post-script output | build/signoff/integrator_sky130/spec/BENCH/CORNER/run.sp, run.log and post.log |
| the same for SG13G2 | build/signoff/integrator_sg13g2 |
| the kept figures, each with the command that made it | doc/integrator.md, doc/ota.md, doc/integrator_sg13g2.md, doc/ota_sg13g2.md and doc/benches.md |

## Folders

| Folder | Contents |
|---|---|
| lib/kirnoise | the Tcl package: kit table, unit devices, primitives, straps and labels, netlist reader |
| designs/ota/sky130 | schematic, symbol and layout script of kirnoise_ota |
| designs/integrator/sky130 | schematics and symbols of kirnoise_integrator and its transmission gates kirnoise_tgate_input, kirnoise_tgate_bottom and kirnoise_tgate_top, and the layout script |
| designs/ota/sg13g2, designs/integrator/sg13g2 | the SG13G2 schematics and symbols, with the bootstrapped input switch kirnoise_bootstrap |
| benches | the Python that runs and reduces benches on either kit, with the kit taken from the locked limits |
| benches/sky130, benches/sg13g2 | xschem benches and the ngspice decks netlisted from them, one folder per kit |
| checks | our own checks and measurements, today the THD reduction thd.py |
| signoff | the configuration, the locked limits copied from the lock, and the pending list |
| tests | Tcl, bench, check and Makefile tests, cases we write, fixtures and planted-bug patches |
| doc | design notes, the bench notes and the design review table |
| build | everything generated, ignored by git |

## Working on a block

- Sizes live only in the schematic. The layout script reads them from the netlisted schematic by instance name, so a change of a width or a capacitor touches only the .sch file.
- After a change of a bench schematic, `make decks` rewrites the committed decks in benches/sky130 and benches/sg13g2. signoff checks that they equal the ones just built.
- `signoff sim signoff/integrator_sky130.toml ota_ac --schematic --corner ss_hot` runs one bench while designing.
- `python3 benches/plain_run.py` runs a deck outside signoff, for the operating-point bench, the crossings and mismatch samples. `make grid` runs the crossing grid outside CI, ota_ac on the extracted OTA at 225 points and the integrator's supply, thd and dr at 33, and writes its tables to build/grid/tables.md (37 minutes on eight cores). `make grid-sg13g2` runs the SG13G2 grid on the schematic netlists, ota_ac and ota_op at 405 points and supply, thd and dr at 33, into build/grid_sg13g2/tables.md (about 16 minutes on eight cores). `make dr-rc` runs the dr bench on the integrator extracted with wire resistance. Every deck takes `--param vcm=VALUE` for a trial at another common mode. `python3 benches/trial.py` writes a copy of a netlist with changed sizes for a sizing trial. doc/benches.md gives the commands.

## Packages

No package that the built part of the plan needs is missing here, so none has a stand-in. checks/thd.py imports NumPy, which .ci/requirements.txt installs into CI's virtual environment. The other benches and their tests use the Python standard library alone. CACE, which the plan names for the datasheets, is not installed yet, because the datasheets belong to a later issue.
