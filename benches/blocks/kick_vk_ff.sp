kick_vk_ff bench: plate level VK over temperature and supply at ff
* ============================================================
* kick_vk_ff.sp       VK table, ff
* ============================================================
.include kit_ff.inc
.control
set process = ff
.endc
.include kick_vk_body.inc
.end
