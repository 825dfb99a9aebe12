kick_vk_sf bench: plate level VK over temperature and supply at sf
* ============================================================
* kick_vk_sf.sp       VK table, sf
* ============================================================
.include kit_sf.inc
.control
set process = sf
.endc
.include kick_vk_body.inc
.end
