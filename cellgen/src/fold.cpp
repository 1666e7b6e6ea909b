#include "cellgen/fold.h"

#include <algorithm>
#include <stdexcept>

namespace cellgen {

std::vector<Finger> fold(const Subckt& cell, const Template& tmpl, const std::map<std::string, int>& at_least) {
  std::vector<Finger> fingers;
  for (const Device& device : cell.devices) {
    const RowSpan& span = tmpl.span(device.is_thick(), device.is_pmos());
    Nm widest = span.hi - span.lo;
    if (device.is_thick()) {
      Nm least = device.is_pmos() ? tmpl.hv_length_min_p : tmpl.hv_length_min_n;
      if (device.l < least)
        throw std::runtime_error("device " + device.name + ": thick-oxide length below the kit minimum");
    }

    int per_device = static_cast<int>((device.w.v + widest.v - 1) / widest.v);
    auto asked = at_least.find(device.name);
    if (asked != at_least.end()) per_device = std::max(per_device, asked->second);
    Nm w = snap_up(device.w / per_device, tmpl.grid);
    // equal fingers must add up to the drawn width within half a percent
    if ((w * per_device - device.w).v * 200 > device.w.v)
      throw std::runtime_error("device " + device.name + ": width does not split into equal fingers on the grid");
    if (w < tmpl.cont + tmpl.cont_in_activ * 2)
      throw std::runtime_error("device " + device.name + ": finger narrower than one diffusion contact");

    int count = per_device * device.m;
    for (int index = 0; index < count; ++index) {
      Finger finger;
      finger.device = device.name;
      finger.index = index;
      finger.id = count == 1 ? device.name : device.name + "." + std::to_string(index);
      finger.drain = device.drain;
      finger.gate = device.gate;
      finger.source = device.source;
      finger.bulk = device.bulk;
      finger.w = w;
      finger.l = device.l;
      finger.pmos = device.is_pmos();
      finger.thick = device.is_thick();
      fingers.push_back(finger);
    }
  }
  return fingers;
}

}  // namespace cellgen
