include(${CASE}/case.cmake)
get_filename_component(cases ${CASE} DIRECTORY)
get_filename_component(case_name ${CASE} NAME)
set(sheet ${WORK}/${case_name}.md)
file(REMOVE ${sheet})
execute_process(
  COMMAND python3 ${GENERATOR} --root ${cases}/datasheet_project
          --models ${cases}/${models} --analog ${cases}/${analog} --out ${sheet}
  RESULT_VARIABLE status
  OUTPUT_VARIABLE output
  ERROR_VARIABLE errors)
message(STATUS "status ${status}\n${output}${errors}")

if(DEFINED fails)
  if(status EQUAL 0)
    message(FATAL_ERROR "the generator passed")
  endif()
  string(FIND "${errors}" "${fails}" at)
  if(at EQUAL -1)
    message(FATAL_ERROR "the message does not hold '${fails}'")
  endif()
elseif(NOT status EQUAL 0)
  message(FATAL_ERROR "the generator failed")
endif()

# a failure leaves no datasheet behind
if(DEFINED fails)
  if(EXISTS ${sheet})
    message(FATAL_ERROR "the generator failed and still wrote ${sheet}")
  endif()
  return()
endif()
file(READ ${sheet} text)
foreach(line IN LISTS expected)
  string(FIND "${text}" "${line}" at)
  if(at EQUAL -1)
    message(FATAL_ERROR "the datasheet does not hold:\n${line}")
  endif()
endforeach()
