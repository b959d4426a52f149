// Log lines of the controller's results, read back by rufsar/ctrl_log.py
`ifndef RUFSAR_LOG_SVH
`define RUFSAR_LOG_SVH
`define RUFSAR_CAL_LINE "rufsar_cal time_ns %0.3f error_codes_32 %0d %0d %0d %0d %0d %0d offset_32 %0d"
`define RUFSAR_ERROR_LINE "rufsar_error bit %0d time_ns %0.3f code_32 %0d"
`define RUFSAR_CODE_LINE "rufsar_code time_ns %0.3f code %0d code_raw %0d corrected_32 %0d"
`endif
