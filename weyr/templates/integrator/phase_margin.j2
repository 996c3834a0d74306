  * 180 deg plus the phase of the loop gain at its unity crossing, taken within -360 to 0 deg
  let margin = 90
  if loop_re < 0
    let margin = atan(loop_im/loop_re)*180/pi
  end
  if loop_re > 0
    let margin = atan(loop_im/loop_re)*180/pi + 180
    if margin > 180
      let margin = margin - 360
    end
  end
  if loop_re = 0
    if loop_im > 0
      let margin = -90
    end
  end
