kick_vk_ss bench: plate level VK over temperature and supply at ss
* ============================================================
* kick_vk_ss.sp       VK table, ss
* ============================================================
.include kit_ss.inc
.control
set process = ss
.endc
.include kick_vk_body.inc
.end
