@CELL@ noise-figure bench
.param vtune = @TUNE@

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 dc 0
vtune tune 0 {vtune}

* SOURCE AND LOAD
* Both resistors are noiseless, because the figure counts the block's noise against the
* source's alone and the load belongs to the next stage.
vsource drive 0 dc 0 ac 1
rsource drive source @Z0@ noisy=0
cblock1 source rfin 1m
cblock2 rfout load 1m
rload load 0 @Z0@ noisy=0
cload rfout 0 @CLOAD@

* CELL
xdut rfin rfout vdd 0 pd tune @CELL@

.control
noise v(load) vsource lin 1 @F@ @F@

* NOISE FIGURE
* The source's noise is taken at the standard 290 K, whatever the temperature of the run.
let source_noise = 4 * 1.380649e-23 * 290 * @Z0@
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_noise)
print nf_db

* CURVES FOR THE DATASHEET
* A single-point noise run leaves only its spectra (noise1), so the sweep's spectra are noise2.
noise v(load) vsource dec 50 @SWEEP_LOW@ @SWEEP_HIGH@
setplot noise2
let source_noise = 4 * 1.380649e-23 * 290 * @Z0@
let nf_db = 10 * log10(1 + inoise_spectrum^2 / source_noise)
set wr_singlescale
set wr_vecnames
wrdata nf.txt nf_db
.endc
.end
