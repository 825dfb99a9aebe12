kick_vk_fs bench: plate level VK over temperature and supply at fs
* ============================================================
* kick_vk_fs.sp       VK table, fs
* ============================================================
.include kit_fs.inc
.control
set process = fs
.endc
.include kick_vk_body.inc
.end
