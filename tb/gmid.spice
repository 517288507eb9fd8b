BIELNA nfet_01v8 gm/ID characterisation
* =============================================================================
* gmid.spice  nfet_01v8 gm/ID characterisation
* =============================================================================
* Run with the kit's ngbehavior=hsa (ngspice -D ngbehavior=hsa), which bins
* the models on the finger width. Without it the 450 um total width picks
* the wide bin and every curve is wrong. PDK_ROOT must be set, because
* ngspice expands it in the library path.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* -----------------------------------------------------------------------------
* Geometry
* -----------------------------------------------------------------------------
* Diffusion strips are taken as 0.29 um long. The nf/2 drain strips are all
* shared, the nf/2+1 source strips include both outer ones, and each
* perimeter counts both gate edges because the models use permod=1.

.param fingers = 90
.param wfinger = 5
.param width   = {fingers*wfinger}
.param adrain  = {int((fingers+1)/2)*wfinger*0.29}
.param asource = {int((fingers+2)/2)*wfinger*0.29}
.param pdrain  = {2*int((fingers+1)/2)*(wfinger+0.29)}
.param psource = {2*int((fingers+2)/2)*(wfinger+0.29)}

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

vgs  g  0  0.6
vds  d  0  0.8

* -----------------------------------------------------------------------------
* Devices
* -----------------------------------------------------------------------------

xl015  d g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w={width} nf={fingers}
+ ad={adrain} as={asource} pd={pdrain} ps={psource}
xl018  d g 0 0 sky130_fd_pr__nfet_01v8 l=0.18 w={width} nf={fingers}
+ ad={adrain} as={asource} pd={pdrain} ps={psource}
xl025  d g 0 0 sky130_fd_pr__nfet_01v8 l=0.25 w={width} nf={fingers}
+ ad={adrain} as={asource} pd={pdrain} ps={psource}
xl035  d g 0 0 sky130_fd_pr__nfet_01v8 l=0.35 w={width} nf={fingers}
+ ad={adrain} as={asource} pd={pdrain} ps={psource}
xl050  d g 0 0 sky130_fd_pr__nfet_01v8 l=0.50 w={width} nf={fingers}
+ ad={adrain} as={asource} pd={pdrain} ps={psource}

* -----------------------------------------------------------------------------
* Sweep
* -----------------------------------------------------------------------------
* A failed let keeps the old value of its vector, so every vector is checked
* for its full length before the rows are printed, and ngspice exits with
* status 1 on any gap.

.control
set num_threads=1

strcmp mismatch "$ngbehavior" hsa
if $mismatch ne 0
  echo gmid error ngbehavior must be hsa
  quit 1
end

foreach dev xl015 xl018 xl025 xl035 xl050
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[id]
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[cgg]
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[cgso]
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
  save @m.{$dev}.msky130_fd_pr__nfet_01v8[cgbo]
end
save v(g)

dc vgs 0.25 1.1 0.01

let points = 0
let points = length(v(g))
if points ne 86
  echo gmid error sweep stopped after $&points points
  quit 1
end

* Sweep vectors
* The intrinsic cgg of BSIM4 leaves out the overlap and fringe capacitance,
* close to half the total at L = 0.15 um in moderate inversion, so the
* overlap terms are added here. They are constant because cgsl = cgdl = 0.

let rows = 0
foreach dev xl015 xl018 xl025 xl035 xl050
  let full = 0
  let full = length(@m.{$dev}.msky130_fd_pr__nfet_01v8[id]) eq points
  let full = full and (length(@m.{$dev}.msky130_fd_pr__nfet_01v8[gm]) eq points)
  let full = full and (length(@m.{$dev}.msky130_fd_pr__nfet_01v8[gds]) eq points)
  let full = full and (length(@m.{$dev}.msky130_fd_pr__nfet_01v8[cgg]) eq points)
  let full = full and (length(@m.{$dev}.msky130_fd_pr__nfet_01v8[cgso]) eq points)
  let full = full and (length(@m.{$dev}.msky130_fd_pr__nfet_01v8[cgdo]) eq points)
  let full = full and (length(@m.{$dev}.msky130_fd_pr__nfet_01v8[cgbo]) eq points)
  if full = 0
    echo gmid error missing vectors for $dev
    quit 1
  end

  let lgate   = @m.{$dev}.msky130_fd_pr__nfet_01v8[l]
  let drain   = @m.{$dev}.msky130_fd_pr__nfet_01v8[id]
  let gmvec   = @m.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gdsvec  = @m.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  let cggvec  = @m.{$dev}.msky130_fd_pr__nfet_01v8[cgg]
  let cggvec  = cggvec + @m.{$dev}.msky130_fd_pr__nfet_01v8[cgso]
  let cggvec  = cggvec + @m.{$dev}.msky130_fd_pr__nfet_01v8[cgdo]
  let cggvec  = cggvec + @m.{$dev}.msky130_fd_pr__nfet_01v8[cgbo]

  let index = 0
  while index < points
    let vgate  = v(g)[index]
    let idrow  = drain[index]
    let gmrow  = gmvec[index]
    let gdsrow = gdsvec[index]
    let cggrow = cggvec[index]
    echo gmid point $&lgate $&vgate $&idrow $&gmrow $&gdsrow $&cggrow
    let index = index + 1
    let rows = rows + 1
  end
end

echo gmid done $&rows
quit 0
.endc

.end
