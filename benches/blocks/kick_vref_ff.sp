kick_vref block bench: VREF, VK and standby current at ff
* ==============================================================================
* kick_vref_ff.sp       plate level over temperature and supply, ff
* ==============================================================================
* The regulator drives the plate bank of spice/kick.spice in standby (KICK and
* HOLDOFF low, code 0). istby_na is the reference and regulator's own supply
* current: the supply current less what VK delivers into the bank.
.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.option method=gear reltol=1e-4
.include ../../build/spice/kick_vref.spice
.include ../../build/spice/kick_plate.spice
.include ../../build/spice/kick_holder.spice
.include ../../spice/kick.spice

* ---- supplies and load ---------------------------------------------------------
vdd vdd 0 1.2
vddr vddr 0 1.2
xvref 0 vk vk vref vddr 0 kick_vref
vload vk vkb 0
xbank 0 0 0 0 0 0 rail vkb vdd 0 kick_bank

.control
set num_threads=1
echo "process ff"
foreach supply 1.08 1.32
  alter vdd dc=$supply
  alter vddr dc=$supply
  foreach celsius -40 0 27 60 90 110 125
    set temp=$celsius
    op
    let istby_na = (-i(vddr) - i(vload))*1e9
    echo "vdd $supply temp $celsius vref $&v(vref) vk $&v(vk) istby_na $&istby_na"
  end
end
.endc
.end
