kick_vk_tt bench: plate level VK over temperature and supply at tt
* ============================================================
* kick_vk_tt.sp       VK table, tt
* ============================================================
.include kit_tt.inc
.control
set process = tt
.endc
.include kick_vk_body.inc
.end
